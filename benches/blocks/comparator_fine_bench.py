"""Write the fine comparator block bench, benches/blocks/comparator_fine_bench.sp."""

import pathlib

B = [58, 110, 162]          # edge 0 of each section, ns
TH = ["{vref}", "{vref-12m}", "{vref+12m}"]
TH_E = ["vref", "vref-12m", "vref+12m"]
def e(k, j):
    return B[k] + 4 * j
def inn_level(k, j):
    if j <= 9:
        d = "-1m" if j % 2 == 0 else "+1m"
    else:
        d = "-5m" if j == 10 else "+5m"
    return "{" + TH_E[k] + d + "}"
def expect(j):
    return 1 if j % 2 == 0 else 0

L = []
w = L.append
w("* fine comparator block bench")
w(".option method=gear reltol=1e-4")
w("* supply through 1 ohm with 1 nF; vam reads the cell pin current")
w("Vsup vsup 0 {vdd}\nRsup vsup vdec 1\nCdec vdec 0 1n\nVam vdec vin 0")
w("* VREF through 1 kohm with 20 pF of cap_cmim")
w("Vref nref 0 {vref}\nRref nref ref 1k")
for i in range(4):
    w(f"Xcref{i} ref 0 cap_cmim w=57.7u l=57.7u")
w("* pinned taps through 10 kohm with 1 pF of cap_cmim")
w("Vdn ndn 0 {vref-12m}\nRdn ndn tdn 10k\nXcdn tdn 0 cap_cmim w=25.8u l=25.8u")
w("Vup nup 0 {vref+12m}\nRup nup tup 10k\nXcup tup 0 cap_cmim w=25.8u l=25.8u")
w("* VOUT side through 1 ohm: 1 ns after each edge it steps to the next")
w("* decision's level, +-1 mV ten times then +-5 mV, around each threshold;")
w("* a section's first level is set with its select, 4 ns before its edge 0")
pts = ["0 {vref}"]
cur = "{vref}"
for k in range(3):
    # select change and first level at edge -1
    t = e(k, -1)
    pts.append(f"{t - 0.1:.1f}n {cur}")
    cur = inn_level(k, 0)
    pts.append(f"{t:.1f}n {cur}")
    for j in range(0, 11):
        t = e(k, j) + 1
        pts.append(f"{t:.1f}n {cur}")
        cur = inn_level(k, j + 1)
        pts.append(f"{t + 0.1:.1f}n {cur}")
w("Vinn ninn 0 PWL(" + pts[0])
for i in range(1, len(pts), 2):
    w("+ " + " ".join(pts[i:i + 2]))
w("+ )")
w("Rinn ninn inn 1")
w("* 250 MHz clock through 50 ohm, 50 ps edges; edges at 2 ns + 4 ns n")
w("Vclk nclk 0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n)")
w("Rclk nclk clk 50")
w("* EN, SEL1, SEL2 through 1 kohm with 100 ps edges; selects change at")
w("* a section's edge -1, one period before its first decision")
w("Ven nen 0 PWL(0 0 50.45n 0 50.55n {vdd} 208.45n {vdd} 208.55n 0)")
w("Ren nen en 1k")
s1a, s1b = e(1, -1), e(2, -1)
w(f"Vs1 ns1 0 PWL(0 0 {s1a - 0.1:.1f}n 0 {s1a:.1f}n {{vdd}} {s1b - 0.1:.1f}n {{vdd}} {s1b:.1f}n 0)")
w("Rs1 ns1 sel1 1k")
w(f"Vs2 ns2 0 PWL(0 0 {s1b - 0.1:.1f}n 0 {s1b:.1f}n {{vdd}})")
w("Rs2 ns2 sel2 1k")
w("Xdut vin 0 inn ref tdn tup clk sel1 sel2 en vin out comparator_fine")
w("Cout out 0 5f")
w(".save v(clk) v(out) v(vin) v(ref) v(tdn) v(tup) i(vam) i(vclk)")
w(".control")
w("tran 5p 220n")
w("let half = 0.5*v(vin)[0]")
w("let vdd_pin = v(vin)[0]")
w("* EN low: reference levels and cell current with CLK running")
w("meas tran ref0 find v(ref) at=50.4n")
w("meas tran dn0 find v(tdn) at=50.4n")
w("meas tran up0 find v(tup) at=50.4n")
w("meas tran ioff1 avg i(vam) from=27n to=47n")
w("meas tran ioff2 avg i(vam) from=211n to=219n")
w("meas tran outoff0 find v(out) at=50.4n")
w("meas tran outoff find v(out) at=219.5n")
w("* CLK pin charge on one rising edge, EN low")
w("meas tran qclk integ i(vclk) from=41.9n to=42.6n")
w("let clk_load_ff = -qclk/vdd_pin*1e15")
w("let off_na = ioff1*1e9")
w("let off_after_en_na = ioff2*1e9")
w('echo "clk_load_ff = $&clk_load_ff"')
w('echo "off_na = $&off_na"')
w('echo "off_after_en_na = $&off_after_en_na"')
w("let reset_ok = (outoff lt 0.1*vdd_pin)*(outoff0 lt 0.1*vdd_pin)")
w('echo "reset_ok = $&reset_ok"')
w("* static current: EN high, late in a CLK low phase")
w(f"meas tran istat avg i(vam) from={e(0,5)+3.0}n to={e(0,5)+3.9}n")
w("let static_ua = istat*1e6")
w('echo "static_ua = $&static_ua"')
for k in range(3):
    w(f"* pair {k}: decision times, 1 mV at edges 8 and 9, 5 mV at 10 and 11")
    for j, name, d in ((8, "rise", "rise"), (9, "fall", "fall"), (10, "5mv_rise", "rise"), (11, "5mv_fall", "fall")):
        t = e(k, j) - 0.2
        w(f"meas tran c_p{k}_{name} when v(clk)=$&half rise=1 td={t:.1f}n")
        w(f"meas tran o_p{k}_{name} when v(out)=$&half {d}=1 td={t:.1f}n")
        w(f"let decision_p{k}_{name}_ps = (o_p{k}_{name} - c_p{k}_{name})*1e12")
        w(f'echo "decision_p{k}_{name}_ps = $&decision_p{k}_{name}_ps"')
    w(f"* pair {k}: OUT before each next edge; edge 0 is the first after the select change")
    checks = []
    for j in range(12):
        t = e(k, j) + 3.7
        w(f"meas tran s_p{k}_{j} find v(out) at={t:.1f}n")
        checks.append(f"(s_p{k}_{j} {'gt' if expect(j) else 'lt'} $&half)")
    w(f"let correct_p{k} = " + "*".join(checks))
    w(f'echo "correct_p{k} = $&correct_p{k}"')
    w(f"* pair {k}: levels at edge 0 and at edges 7 to 9")
    for j in (0, 7, 8, 9):
        t = e(k, j)
        for node in ("ref", "tdn", "tup"):
            w(f"meas tran {node}_p{k}_{j} find v({node}) at={t:.1f}n")
    for node, n0 in (("ref", "ref0"), ("tdn", "dn0"), ("tup", "up0")):
        w(f"let k_{node}_p{k} = max(max(abs({node}_p{k}_7 - {n0}), abs({node}_p{k}_8 - {n0})), abs({node}_p{k}_9 - {n0}))*1e3")
        w(f"let k0_{node}_p{k} = abs({node}_p{k}_0 - {n0})*1e3")
    w(f"meas tran iact_p{k} avg i(vam) from={e(k,0)-1}n to={e(k,10)-1}n")
    w(f"let energy_p{k}_fj = iact_p{k}*vdd_pin*4e-9*1e15")
    w(f'echo "energy_p{k}_fj = $&energy_p{k}_fj"')
w("* kick left at the next decision: clocked, idle, after a select change, after EN")
w("let kick_vref_mv = k_ref_p0")
w("let kick_vref_idle_mv = max(k_ref_p1, k_ref_p2)")
w("let kick_vref_select_mv = max(k0_ref_p1, k0_ref_p2)")
w("let kick_vref_en_mv = k0_ref_p0")
w("let kick_tap_mv = max(k_tdn_p1, k_tup_p2)")
w("let kick_tap_idle_mv = max(max(k_tdn_p0, k_tdn_p2), max(k_tup_p0, k_tup_p1))")
w("let kick_tap_select_mv = max(max(k0_tdn_p1, k0_tup_p2), max(k0_tdn_p2, k0_tup_p1))")
w("let kick_tap_en_mv = max(k0_tdn_p0, k0_tup_p0)")
w("let energy_fj = energy_p0_fj")
w("let correct = correct_p0*correct_p1*correct_p2")
w("let decision_ps = max(decision_p0_rise_ps, decision_p0_fall_ps)")
for n in ("kick_vref_mv", "kick_vref_idle_mv", "kick_vref_select_mv", "kick_vref_en_mv", "kick_tap_mv",
          "kick_tap_idle_mv", "kick_tap_select_mv", "kick_tap_en_mv", "energy_fj", "correct", "decision_ps"):
    w(f'echo "{n} = $&{n}"')
w(".endc")
w(".end")
L.insert(1, "* generated by benches/blocks/comparator_fine_bench.py; run it again after a change")
DECK = pathlib.Path(__file__).with_suffix(".sp")
DECK.write_text("\n".join(L) + "\n")
print(f"wrote {DECK}")
