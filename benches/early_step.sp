* AlacrityRail load step soon after a release from 10 mA
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* test mode preloads each corner's own 10 mA code and releases at 20 ns; PD falls first, so that
* the shift register takes the forced coarse code when TEST_EN rises (R13). The codes are where
* each corner's loop froze at 10 mA on its own after a preload of the switch tables' codes (3/29,
* 5/17 and 2/22 at typical, slow_cold and fast_hot): the lower dither code 32, 23 and 24. The
* deck knows its corner only by its supply, and the post script checks that the two agree.
.param coarse_10ma={vdd < 1.17 ? 5 : vdd > 1.23 ? 2 : 3}
.param fine_10ma={vdd < 1.17 ? 23 : vdd > 1.23 ? 24 : 32}
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.func lim(x) {min(max(x, 0), 1)}
vpd pd_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rpd pd_src pd 1k
vtest_en test_en_src 0 pwl(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)
rtest_en test_en_src test_en 1k
vtc3 tc3_src 0 {vdd*bit(coarse_10ma,3)}
vtc2 tc2_src 0 {vdd*bit(coarse_10ma,2)}
vtc1 tc1_src 0 {vdd*bit(coarse_10ma,1)}
vtc0 tc0_src 0 {vdd*bit(coarse_10ma,0)}
rtc3 tc3_src tc3 1k
rtc2 tc2_src tc2 1k
rtc1 tc1_src tc1 1k
rtc0 tc0_src tc0 1k
vtf5 tf5_src 0 {vdd*bit(fine_10ma,5)}
vtf4 tf4_src 0 {vdd*bit(fine_10ma,4)}
vtf3 tf3_src 0 {vdd*bit(fine_10ma,3)}
vtf2 tf2_src 0 {vdd*bit(fine_10ma,2)}
vtf1 tf1_src 0 {vdd*bit(fine_10ma,1)}
vtf0 tf0_src 0 {vdd*bit(fine_10ma,0)}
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

* sequencer, as a tester waits on FROZEN: the time frozen since the release of test mode, which
* falls back to 0 when the loop wakes, and a flag that charges to 1 V in about 1 ns once the loop
* has stayed frozen for 110 ns, with a timer after it that counts 1 V a microsecond
bfrozen_for 0 frozen_for i=time > 21n && v(frozen) > {vdd/2} ? 1u : -1m*v(frozen_for)
breleased 0 released i=1m*(v(frozen_for) > 0.11 ? 1 : 0)*max(1-v(released), 0)
bafter 0 after i=1u*(v(released) > 0.5 ? 1 : 0)
cfrozen_for frozen_for 0 1p
creleased released 0 1p
cafter after 0 1p

* load: 10 mA from 6 ns, once the forced codes drive the array, then 10 to 1 mA in 50 ns, and
* 50 ns after that, while the loop settles the release, 1 to 10 mA in 50 ns; a sink that
* collapses below about 100 mV. The run stops 120 ns into the step.
bload_set load_set 0 v=(10m - 9m*lim(v(after)/0.05) + 9m*lim((v(after)-0.10)/0.05))*lim((time-6n)/1n)
bload vout 0 i=v(load_set)*tanh(max(v(vout),0)/50m)

.ic v(vout)={vref} v(frozen_for)=0 v(released)=0 v(after)=0
* 1 Tohm from every node to ground, as in the load step
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(load_set) v(after) v(xdut.sel_emg_dn) v(xdut.sel_emg_up) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4)
+ v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
+ v(xdut.fine_on0) v(xdut.fine_on1) v(xdut.fine_on2) v(xdut.fine_on3) v(xdut.fine_on4) v(xdut.fine_on5) v(xdut.fine_on6) v(xdut.fine_on7) v(xdut.fine_on8) v(xdut.fine_on9) v(xdut.fine_on10) v(xdut.fine_on11) v(xdut.fine_on12) v(xdut.fine_on13) v(xdut.fine_on14) v(xdut.fine_on15) v(xdut.fine_on16) v(xdut.fine_on17) v(xdut.fine_on18) v(xdut.fine_on19) v(xdut.fine_on20) v(xdut.fine_on21) v(xdut.fine_on22) v(xdut.fine_on23) v(xdut.fine_on24) v(xdut.fine_on25) v(xdut.fine_on26) v(xdut.fine_on27) v(xdut.fine_on28) v(xdut.fine_on29) v(xdut.fine_on30) v(xdut.fine_on31) v(xdut.fine_on32) v(xdut.fine_on33) v(xdut.fine_on34) v(xdut.fine_on35)
.tran 0.1n 1.2u

.control
set wr_singlescale
set wr_vecnames
stop when v(after) > 0.22
run
wrdata early_step.dat v(vout) v(frozen) v(load_set) v(xdut.sel_emg_dn) v(xdut.sel_emg_up) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8) v(xdut.fine_on0) v(xdut.fine_on1) v(xdut.fine_on2) v(xdut.fine_on3) v(xdut.fine_on4) v(xdut.fine_on5) v(xdut.fine_on6) v(xdut.fine_on7) v(xdut.fine_on8) v(xdut.fine_on9) v(xdut.fine_on10) v(xdut.fine_on11) v(xdut.fine_on12) v(xdut.fine_on13) v(xdut.fine_on14) v(xdut.fine_on15) v(xdut.fine_on16) v(xdut.fine_on17) v(xdut.fine_on18) v(xdut.fine_on19) v(xdut.fine_on20) v(xdut.fine_on21) v(xdut.fine_on22) v(xdut.fine_on23) v(xdut.fine_on24) v(xdut.fine_on25) v(xdut.fine_on26) v(xdut.fine_on27) v(xdut.fine_on28) v(xdut.fine_on29) v(xdut.fine_on30) v(xdut.fine_on31) v(xdut.fine_on32) v(xdut.fine_on33) v(xdut.fine_on34) v(xdut.fine_on35)
.endc
.end
