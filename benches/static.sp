* AlacrityRail static accuracy
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* Two phases from test-mode preloads near the corner's own codes (R13): A at 5 mA, load rising
* into V_DN; B at 10 mA, load falling into V_UP. The bench waits on FROZEN, as a tester would:
* the load moves 20 ns after the phase's first freeze (10 ns to a few mV short of the threshold,
* 60 ns more into it), B's preload starts 50 ns after A froze again (or 500 ns after A's first
* freeze), and the run stops 50 ns after B froze again, or at 0.05 us, before phase A's first
* freeze. The two phases took 1.3 to 1.5 us in nominal runs of this loop, so no run within the
* sign-off's CPU budget reaches phase B: a 0.25 us sample took 96 to 121 CPU-seconds in the
* sign-off on a fresh clone of 3925b97, and 134 on average in the one on a fresh clone of 61af2a3,
* whose whole run took 222.8 CPU-minutes against the budget's 200. The bench gives no figure until
* the loop freezes and re-freezes faster and the regulator runs cheaper.

* each corner's own codes at 5 and 10 mA, from the switch tables (loop model's settle_state);
* the deck knows its corner only by its supply
.param coarse_a={vdd < 1.17 ? 2 : vdd > 1.23 ? 1 : 1}
.param fine_a={vdd < 1.17 ? 24 : vdd > 1.23 ? 11 : 30}
.param coarse_b={vdd < 1.17 ? 5 : vdd > 1.23 ? 2 : 3}
.param fine_b={vdd < 1.17 ? 17 : vdd > 1.23 ? 22 : 29}
* load moves: quick to 9 to 15 mV, slow to 22 to 30 mV from the freeze (array conductance
* 1.2 to 1.5 times the load a volt at 5 mA, about 2 at 10 mA in the first typical run)
.param load_a=5m quick_a=0.09m slow_a=0.12m load_b=10m quick_b=0.22m slow_b=0.26m
.param rise_b={load_b-load_a-quick_a-slow_a}
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.func lim(x) {min(max(x, 0), 1)}

* sequencer: flags charge to 1 V in about 1 ns; timers count 1 V a microsecond
bfrozen_a 0 frozen_a i=1m*(v(frozen) > {vdd/2} ? 1 : 0)*max(1-v(frozen_a), 0)
bwoken_a 0 woken_a i=1m*(v(since_a) > 0.02 && v(frozen) < {vdd/2} ? 1 : 0)*max(1-v(woken_a), 0)
bdone_a 0 done_a i=1m*((v(woken_a) > 0.5 && v(frozen) > {vdd/2}) || v(since_a) > 0.5 ? 1 : 0)*max(1-v(done_a), 0)
bfrozen_b 0 frozen_b i=1m*(v(since_done_a) > 0.06 && v(frozen) > {vdd/2} ? 1 : 0)*max(1-v(frozen_b), 0)
bwoken_b 0 woken_b i=1m*(v(since_b) > 0.02 && v(frozen) < {vdd/2} ? 1 : 0)*max(1-v(woken_b), 0)
bdone_b 0 done_b i=1m*((v(woken_b) > 0.5 && v(frozen) > {vdd/2}) || v(since_b) > 0.5 ? 1 : 0)*max(1-v(done_b), 0)
bsince_a 0 since_a i=1u*(v(frozen_a) > 0.5 ? 1 : 0)
bsince_done_a 0 since_done_a i=1u*(v(done_a) > 0.5 ? 1 : 0)
bsince_b 0 since_b i=1u*(v(frozen_b) > 0.5 ? 1 : 0)
bsince_done_b 0 since_done_b i=1u*(v(done_b) > 0.5 ? 1 : 0)
cfrozen_a frozen_a 0 1p
cwoken_a woken_a 0 1p
cdone_a done_a 0 1p
cfrozen_b frozen_b 0 1p
cwoken_b woken_b 0 1p
cdone_b done_b 0 1p
csince_a since_a 0 1p
csince_done_a since_done_a 0 1p
csince_b since_b 0 1p
csince_done_b since_done_b 0 1p

* power-down off; test mode: phase A's preload to 10 ns, phase B's for 10 ns from 50 ns after
* phase A froze again, 100 ps edges
vpd pd_src 0 0
rpd pd_src pd 1k
btest_en test_en_src 0 v={vdd}*max(lim((10.1n-time)/0.1n), lim((v(since_done_a)-0.05)/1e-4)*lim((0.0601-v(since_done_a))/1e-4))
rtest_en test_en_src test_en 1k

* preload codes: phase A's, then phase B's once phase A woke (TEST_EN is low then)
btc3 tc3_src 0 v=v(done_a) > 0.5 ? {vdd*bit(coarse_b,3)} : {vdd*bit(coarse_a,3)}
btc2 tc2_src 0 v=v(done_a) > 0.5 ? {vdd*bit(coarse_b,2)} : {vdd*bit(coarse_a,2)}
btc1 tc1_src 0 v=v(done_a) > 0.5 ? {vdd*bit(coarse_b,1)} : {vdd*bit(coarse_a,1)}
btc0 tc0_src 0 v=v(done_a) > 0.5 ? {vdd*bit(coarse_b,0)} : {vdd*bit(coarse_a,0)}
btf5 tf5_src 0 v=v(done_a) > 0.5 ? {vdd*bit(fine_b,5)} : {vdd*bit(fine_a,5)}
btf4 tf4_src 0 v=v(done_a) > 0.5 ? {vdd*bit(fine_b,4)} : {vdd*bit(fine_a,4)}
btf3 tf3_src 0 v=v(done_a) > 0.5 ? {vdd*bit(fine_b,3)} : {vdd*bit(fine_a,3)}
btf2 tf2_src 0 v=v(done_a) > 0.5 ? {vdd*bit(fine_b,2)} : {vdd*bit(fine_a,2)}
btf1 tf1_src 0 v=v(done_a) > 0.5 ? {vdd*bit(fine_b,1)} : {vdd*bit(fine_a,1)}
btf0 tf0_src 0 v=v(done_a) > 0.5 ? {vdd*bit(fine_b,0)} : {vdd*bit(fine_a,0)}
rtc3 tc3_src tc3 1k
rtc2 tc2_src tc2 1k
rtc1 tc1_src tc1 1k
rtc0 tc0_src tc0 1k
rtf5 tf5_src tf5 1k
rtf4 tf4_src tf4 1k
rtf3 tf3_src tf3 1k
rtf2 tf2_src tf2 1k
rtf1 tf1_src tf1 1k
rtf0 tf0_src tf0 1k
* no comparator selected in test mode
vts4 ts4_src 0 {vdd}
rts4 ts4_src ts4 1k
vts3 ts3_src 0 {vdd}
rts3 ts3_src ts3 1k
vts2 ts2_src 0 {vdd}
rts2 ts2_src ts2 1k
vts1 ts1_src 0 {vdd}
rts1 ts1_src ts1 1k
vts0 ts0_src 0 {vdd}
rts0 ts0_src ts0 1k

* load: phase A's moves, then 10 mA in 10 ns with phase B's preload and phase B's moves;
* a sink that collapses below about 100 mV
bload_set load_set 0 v={load_a} + {quick_a}*lim((v(since_a)-0.02)/0.01) + {slow_a}*lim((v(since_a)-0.03)/0.06)
+ + {rise_b}*lim((v(since_done_a)-0.05)/0.01)
+ - {quick_b}*lim((v(since_b)-0.02)/0.01) - {slow_b}*lim((v(since_b)-0.03)/0.06)
bload vout 0 i=v(load_set)*tanh(max(v(vout),0)/50m)

.ic v(vout)={vref} v(frozen_a)=0 v(woken_a)=0 v(done_a)=0 v(frozen_b)=0 v(woken_b)=0 v(done_b)=0
+ v(since_a)=0 v(since_done_a)=0 v(since_b)=0 v(since_done_b)=0
* 1 Tohm from every node to ground, as in the load step
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(test_en) v(load_set) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3)
+ v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
+ v(since_done_b)
.tran 0.1n 0.05u

.control
set wr_singlescale
set wr_vecnames
stop when v(since_done_b) > 0.05
run
wrdata static.dat v(vout) v(frozen) v(test_en) v(load_set) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.endc
.end
