"""Write the step comparator select-change bench, benches/blocks/comparator_select_bench.sp."""

import pathlib


def alert_section():
    """Both alert comparators on the top's taps, 500 MHz clock, select changed at eight phases."""
    period=2.0; first_edge=31.025; slot=6; reads=5
    phases=[0.0,0.25,0.5,0.75,1.0,1.25,1.5,1.75]
    # VOUT 5 mV inside the new pair's threshold: the emergency taps in the first half, the window taps in the second
    halves=[("{vref-195m}","{vref+195m}"),("{vref-23m}","{vref+23m}")]
    net=["* alert comparators after a pair select change, each on its own supply",
    "* ACLK at 500 MHz; SELB changes at eight phases of the period, each way; VOUT sits between",
    "* the window and emergency taps, 5 mV inside the new pair's, so pair A says 1 and pair B 0",
    "vasup vasup 0 {vdd}"]
    for a in ("dn","up"):
        net+=[f"rasup{a} vasup vda{a} 1",f"cdec{a} vda{a} 0 1n",f"vam{a} vda{a} vina{a} 0"]
    net+=["* window taps through 2 kohm and 1.7 pF, emergency taps through 12.7 kohm and 1.0 pF",
    "vtwdn ntwdn 0 {vref-18m}","rtwdn ntwdn twdn 2k","xctwdn twdn 0 cap_cmim w=33.7u l=33.7u",
    "vtedn ntedn 0 {vref-200m}","rtedn ntedn tedn 12.7k","xctedn tedn 0 cap_cmim w=25.8u l=25.8u",
    "vtwup ntwup 0 {vref+18m}","rtwup ntwup twup 2k","xctwup twup 0 cap_cmim w=33.7u l=33.7u",
    "vteup nteup 0 {vref+200m}","rteup nteup teup 12.7k","xcteup teup 0 cap_cmim w=25.8u l=25.8u"]
    samples=[]; kicks=[]; sel="PWL(0 0"; level=0; k=2; vdn="PWL(0 "+halves[0][0]; vup="PWL(0 "+halves[0][1]
    for h,(ldn,lup) in enumerate(halves):
        if h:
            # VOUT moves on pair A, 20 ns before the half's first change
            tm=first_edge+period*slot*k+4
            vdn+=f" {tm:.3f}n {halves[0][0]} {tm+0.5:.3f}n {ldn}"; vup+=f" {tm:.3f}n {halves[0][1]} {tm+0.5:.3f}n {lup}"
            k+=2
        for d in phases:
            for _ in range(2):
                edge=first_edge+period*slot*k
                tc=edge-d
                new=1-level
                lv="0" if level==0 else "{vdd}"; nv="0" if new==0 else "{vdd}"
                sel+=f" {tc-0.05:.3f}n {lv} {tc+0.05:.3f}n {nv}"
                for j in range(reads):
                    samples.append((h,new,d+period*j,edge+period*j+1.9))
                kicks.append((new,tc-0.1,edge-d+2.0))
                level=new; k+=1
    # isolated changes, 32 ns apart, for the kick left 2 to 20 ns after each change
    iso=[]; gap=32.0
    t0=first_edge+period*slot*k
    for h,(ldn,lup) in enumerate(halves):
        prev=halves[1] if h==0 else halves[0]
        vdn+=f" {t0+4:.3f}n {prev[0]} {t0+4.5:.3f}n {ldn}"; vup+=f" {t0+4:.3f}n {prev[1]} {t0+4.5:.3f}n {lup}"
        t0+=24
        for d in (0.0,1.0):
            for _ in range(2):
                tc=t0+d
                new=1-level
                lv="0" if level==0 else "{vdd}"; nv="0" if new==0 else "{vdd}"
                sel+=f" {tc-0.05:.3f}n {lv} {tc+0.05:.3f}n {nv}"
                # decisions: the clock edge before the change, then every edge from 2 to 20 ns after it
                ref=t0-period if d==0.0 else t0
                reads=[t0+period*j for j in range(1,11) if 2.0<=period*j-d<=20.0]
                iso.append((new,ref,reads))
                level=new; t0+=gap
    end=t0
    t_static=(8.0,30.0)
    net+=["* VOUT sides through 1 ohm and 200 pF",
    f"vvdn nvadn 0 {vdn})","rvdn nvadn voutadn 1","cvdn voutadn 0 200p",
    f"vvup nvaup 0 {vup})","rvup nvaup voutaup 1","cvup voutaup 0 200p",
    "* EN and SELB through 1 kohm, 100 ps edges; ACLK through 50 ohm, 50 ps edges, from 31 ns",
    "vaen naen 0 PWL(0 0 1n 0 1.1n {vdd})","raen naen aen 1k",
    f"vasel nasel 0 {sel})","rasel nasel aselb 1k",
    f"vack nack 0 PULSE(0 {{vdd}} {first_edge-0.025:.3f}n 50p 50p 0.95n 2n)","rack nack ack 50",
    "xadn vinadn 0 twdn voutadn tedn voutadn ack aselb aen vinadn aoutdn comparator",
    "xaup vinaup 0 voutaup twup voutaup teup ack aselb aen vinaup aoutup comparator",
    "* bridge and wire loads","caldn aoutdn 0 5f","calup aoutup 0 5f"]
    # pair A selected (SELB low) gives 1, pair B gives 0
    meas=["let avh = 0.5*v(vasup)[0]"]
    for i,(h,new,dl,t) in enumerate(samples):
        cond="lt" if new else "gt"
        for a in ("dn","up"):
            meas+=[f"meas tran a{a}{i} find v(aout{a}) at={t:.3f}n",f"let ak{a}{i} = a{a}{i} {cond} avh"]
    for a in ("dn","up"):
        for new,way in ((1,"emergency"),(0,"window")):
            idx=[(i,dl) for i,(h,n,dl,t) in enumerate(samples) if n==new]
            delays=sorted({round(dl*1000) for i,dl in idx}, reverse=True)
            tag=f"{a}_{way}"
            meas+=[f"let all_{tag} = 1",f"let first_{tag} = 1e5",f"let ok2_{tag} = 1"]
            for dps in delays:
                group=[i for i,dl in idx if round(dl*1000)==dps]
                prod="*".join(f"ak{a}{i}" for i in group)
                meas+=[f"let all_{tag} = all_{tag}*{prod}",f"let first_{tag} = all_{tag}*{dps} + (1 - all_{tag})*first_{tag}"]
                if dps>=2000:
                    meas+=[f"let ok2_{tag} = ok2_{tag}*{prod}"]
            meas+=[f'echo "alert_select_ok_{tag}_2000ps = $&ok2_{tag}"',f'echo "alert_select_first_{tag}_ps = $&first_{tag}"']
    meas+=["let alert_select_ok_2000ps = ok2_dn_emergency*ok2_dn_window*ok2_up_emergency*ok2_up_window",
    "let alert_select_first_ps = max(max(first_dn_emergency, first_dn_window), max(first_up_emergency, first_up_window))",
    'echo "alert_select_ok_2000ps = $&alert_select_ok_2000ps"','echo "alert_select_first_ps = $&alert_select_first_ps"']
    # the new pair's tap 2 ns after the change against just before it
    for a in ("dn","up"):
        for new,way,tap in ((1,"emergency",f"te{a}"),(0,"window",f"tw{a}")):
            tag=f"{a}_{way}"
            meas+=[f"let kick_{tag} = 0"]
            for i,(n,tb,ta) in enumerate(kicks):
                if n==new:
                    meas+=[f"meas tran kb{a}{i} find v({tap}) at={tb:.3f}n",f"meas tran ka{a}{i} find v({tap}) at={ta:.3f}n",
                    f"let kick_{tag} = max(kick_{tag}, abs(ka{a}{i} - kb{a}{i})*1e3)"]
            meas+=[f'echo "alert_select_kick_{tag}_mv = $&kick_{tag}"']
    # the released pair's tap, at the same instants
    for a in ("dn","up"):
        for new,way,tap in ((0,"emergency",f"te{a}"),(1,"window",f"tw{a}")):
            tag=f"{a}_{way}"
            meas+=[f"let rkick_{tag} = 0"]
            for i,(n,tb,ta) in enumerate(kicks):
                if n==new:
                    meas+=[f"meas tran rb{a}{i} find v({tap}) at={tb:.3f}n",f"meas tran ra{a}{i} find v({tap}) at={ta:.3f}n",
                    f"let rkick_{tag} = max(rkick_{tag}, abs(ra{a}{i} - rb{a}{i})*1e3)"]
            meas+=[f'echo "alert_release_kick_{tag}_mv = $&rkick_{tag}"']
    # isolated changes: each tap at every decision from 2 to 20 ns after a change against the decision before it
    for a in ("dn","up"):
        for way,tap,sel_new in (("emergency",f"te{a}",1),("window",f"tw{a}",0)):
            for kind in ("select","release"):
                tag=f"{kind}_{a}_{way}"
                meas+=[f"let lk_{tag} = 0"]
                for i,(n,ref,rd) in enumerate(iso):
                    if (n==sel_new)==(kind=="select"):
                        meas+=[f"meas tran lr{a}{way[0]}{i} find v({tap}) at={ref:.3f}n"]
                        for j,t in enumerate(rd):
                            meas+=[f"meas tran lt{a}{way[0]}{i}_{j} find v({tap}) at={t:.3f}n",
                            f"let lk_{tag} = max(lk_{tag}, abs(lt{a}{way[0]}{i}_{j} - lr{a}{way[0]}{i})*1e3)"]
                meas+=[f'echo "alert_{kind}_kick_20ns_{a}_{way}_mv = $&lk_{tag}"']
    worst=[f"lk_{kind}_{a}_{way}" for a in ("dn","up") for way in ("emergency","window") for kind in ("select","release")]
    worst+=[f"{p}kick_{a}_{way}" for a in ("dn","up") for way in ("emergency","window") for p in ("","r")]
    meas+=["let alert_kick_mv = 0"]+[f"let alert_kick_mv = max(alert_kick_mv, {w})" for w in worst]
    meas+=['echo "alert_kick_mv = $&alert_kick_mv"']
    # supply current with EN high, clock stopped before 31 ns, then running on pair A
    for a in ("dn","up"):
        meas+=[f"meas tran is{a} avg i(vam{a}) from={t_static[0]}n to={t_static[1]}n",
        f"meas tran ir{a} avg i(vam{a}) from={first_edge+2:.3f}n to={first_edge+22:.3f}n",
        f"let alert_{a}_static_ua = is{a}*1e6",f"let alert_{a}_run_ua = ir{a}*1e6",
        f'echo "alert_{a}_static_ua = $&alert_{a}_static_ua"',f'echo "alert_{a}_run_ua = $&alert_{a}_run_ua"']
    return net, meas, round(end+1,3)

delays=[0.5,1.0,2.0,3.0,4.0,5.0]
lines=["* step comparator after a pair select change", "* generated by benches/blocks/comparator_select_bench.py; run it again after a change",
"* the select toggles with EN high; strobes follow it by 0.5 to 5 ns; VOUT sits between the taps,",
"* so that the lower pair says 0 and the upper pair 1",
".option method=gear reltol=1e-4",
"* supply, 1 ohm and 1 nF",
"vsup vsup 0 {vdd}","rsup vsup vin 1","cdec vin 0 1n",
"* lower and upper taps through 10 kohm and 1 pF",
"vlo nlo 0 {vref-50m}","rlo nlo tlo 10k","xclo tlo 0 cap_cmim w=25.8u l=25.8u",
"vhi nhi 0 {vref+60m}","rhi nhi thi 10k","xchi thi 0 cap_cmim w=25.8u l=25.8u",
"* VOUT side through 1 ohm, 5 mV under the upper tap",
"vv nv 0 {vref+55m}","rv nv vout 1",
"* EN through 1 kohm, high from 1 ns"]
sel="PWL(0 0"; st="PWL(0 0"; samples=[]; level=0; t=2.0
k=0
for d in delays:
    for _ in range(2):
        base=12*k+4
        # strobe on the old pair, then the switch, then the strobe under test
        for s in (base, base+3+d):
            st+=f" {s:.2f}n 0 {s+0.05:.2f}n {{vdd}} {s+0.65:.2f}n {{vdd}} {s+0.7:.2f}n 0"
        new=1-level
        lv = "0" if level == 0 else "{vdd}"; nv = "0" if new == 0 else "{vdd}"; sel+=f" {base+3:.2f}n {lv} {base+3.1:.2f}n {nv}"
        level=new
        samples.append((d,new,base+3+d+1.5))
        k+=1
lines+=["ven nen 0 PWL(0 0 1n 0 1.1n {vdd})","ren nen en 1k",
f"vsel nsel 0 {sel})","rsel nsel selb 1k","* 0.6 ns strobes through 50 ohm, 50 ps edges",f"vst nst 0 {st})","rst nst strobe 50",
"xdut vin 0 tlo vout thi vout strobe selb en vin out done comparator_step","cout out 0 5f","cdone done 0 2f"]
step_end=12*k+4
alert_net, alert_meas, alert_end = alert_section()
lines+=alert_net
lines+=[".control",f"tran 5p {max(step_end, alert_end)}n","let vh = 0.5*v(vin)[0]"]
for i,(d,new,t) in enumerate(samples):
    name=f"select_ok_{'upper' if new else 'lower'}_{int(round(d*1000))}ps"
    cond = "gt" if new else "lt"
    lines+=[f"meas tran o{i} find v(out) at={t:.2f}n",f"let ok{i} = o{i} {cond} vh",f'echo "{name} = $&ok{i}"']
# earliest delay from which every later strobe in that direction is right; 1e5 when none is
for new,side in ((1,"upper"),(0,"lower")):
    lines+=[f"let all_{side} = 1",f"let first_{side} = 1e5"]
    for i,(d,n,t) in sorted(enumerate(samples), key=lambda s: -s[1][0]):
        if n == new:
            lines+=[f"let all_{side} = all_{side}*ok{i}",f"let first_{side} = all_{side}*{int(round(d*1000))} + (1 - all_{side})*first_{side}"]
    lines+=[f'echo "select_first_{side}_ps = $&first_{side}"']
lines+=alert_meas
lines+=[".endc",".end"]
DECK = pathlib.Path(__file__).with_suffix(".sp")
DECK.write_text("\n".join(lines) + "\n")
print(f"wrote {DECK}")
