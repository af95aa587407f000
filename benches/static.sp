* AlacrityRail static accuracy
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* Two phases, each from a test-mode preload near the corner's own code, released into
* tracking (R13) and run to freeze; then the load moves quickly to a few mV short of one
* alert threshold and slowly into it, and the loop re-acquires and freezes again.
*   A: 5 mA, rising towards V_DN; B: 10 mA, falling towards V_UP.
* Phase times
.param t_release_a=10n t_move_a=330n t_drift_a=100n
.param t_preload_b=650n t_release_b=660n t_move_b=970n t_drift_b=100n
* Each corner's own codes at 5 and 10 mA (array current a finger at VOUT 0.8 V from the
* kit's switch tables, loop model's settle_state); the deck knows its corner only by its supply
.param coarse_a={vdd < 1.17 ? 2 : vdd > 1.23 ? 1 : 1}
.param fine_a={vdd < 1.17 ? 24 : vdd > 1.23 ? 11 : 30}
.param coarse_b={vdd < 1.17 ? 5 : vdd > 1.23 ? 2 : 3}
.param fine_b={vdd < 1.17 ? 17 : vdd > 1.23 ? 22 : 29}
* load moves: quick step 12 to 15 mV towards the threshold, slow ramp 8 to 10 mV more
* (array conductance 1.21 to 1.49 times the load a volt)
.param quick_a=0.09m slow_a=0.08m quick_b=0.18m slow_b=0.16m
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}

vpd pd_src 0 0
rpd pd_src pd 1k
vtest_en test_en_src 0 pwl(0 {vdd} {t_release_a} {vdd} {t_release_a+0.1n} 0
+ {t_preload_b} 0 {t_preload_b+0.1n} {vdd} {t_release_b} {vdd} {t_release_b+0.1n} 0)
rtest_en test_en_src test_en 1k

* preload codes: phase A's, then phase B's while TEST_EN is low between the phases
.param t_code_b={t_preload_b-5n}
vtc3 tc3_src 0 pwl(0 {vdd*bit(coarse_a,3)} {t_code_b} {vdd*bit(coarse_a,3)} {t_code_b+0.1n} {vdd*bit(coarse_b,3)})
vtc2 tc2_src 0 pwl(0 {vdd*bit(coarse_a,2)} {t_code_b} {vdd*bit(coarse_a,2)} {t_code_b+0.1n} {vdd*bit(coarse_b,2)})
vtc1 tc1_src 0 pwl(0 {vdd*bit(coarse_a,1)} {t_code_b} {vdd*bit(coarse_a,1)} {t_code_b+0.1n} {vdd*bit(coarse_b,1)})
vtc0 tc0_src 0 pwl(0 {vdd*bit(coarse_a,0)} {t_code_b} {vdd*bit(coarse_a,0)} {t_code_b+0.1n} {vdd*bit(coarse_b,0)})
vtf5 tf5_src 0 pwl(0 {vdd*bit(fine_a,5)} {t_code_b} {vdd*bit(fine_a,5)} {t_code_b+0.1n} {vdd*bit(fine_b,5)})
vtf4 tf4_src 0 pwl(0 {vdd*bit(fine_a,4)} {t_code_b} {vdd*bit(fine_a,4)} {t_code_b+0.1n} {vdd*bit(fine_b,4)})
vtf3 tf3_src 0 pwl(0 {vdd*bit(fine_a,3)} {t_code_b} {vdd*bit(fine_a,3)} {t_code_b+0.1n} {vdd*bit(fine_b,3)})
vtf2 tf2_src 0 pwl(0 {vdd*bit(fine_a,2)} {t_code_b} {vdd*bit(fine_a,2)} {t_code_b+0.1n} {vdd*bit(fine_b,2)})
vtf1 tf1_src 0 pwl(0 {vdd*bit(fine_a,1)} {t_code_b} {vdd*bit(fine_a,1)} {t_code_b+0.1n} {vdd*bit(fine_b,1)})
vtf0 tf0_src 0 pwl(0 {vdd*bit(fine_a,0)} {t_code_b} {vdd*bit(fine_a,0)} {t_code_b+0.1n} {vdd*bit(fine_b,0)})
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

* load: phase A at 5 mA, phase B at 10 mA from its preload; a sink that collapses below about 100 mV
vload_set load_set 0 pwl(0 5m {t_move_a} 5m {t_move_a+10n} {5m+quick_a}
+ {t_move_a+10n+t_drift_a} {5m+quick_a+slow_a} {t_preload_b} {5m+quick_a+slow_a} {t_preload_b+10n} 10m
+ {t_move_b} 10m {t_move_b+10n} {10m-quick_b} {t_move_b+10n+t_drift_b} {10m-quick_b-slow_b})
bload vout 0 i=v(load_set)*tanh(max(v(vout),0)/50m)

.ic v(vout)={vref}
* 1 Tohm from every node to ground, as in the load step
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(test_en) v(load_set) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3)
+ v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.tran 0.1n 1300n

.control
set wr_singlescale
set wr_vecnames
run
wrdata static.dat v(vout) v(frozen) v(test_en) v(load_set) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.endc
.end
