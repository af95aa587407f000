* AlacrityRail load step
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* wake into 1 mA: power-down falls at 2 ns with the load present and VOUT precharged at
* the reference, so that each corner reaches its own 1 mA freeze with no code chosen for it
vpd pd_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpd pd_src pd 1k
vtest_en test_en 0 0
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
vtf5 tf5 0 0
vtf4 tf4 0 0
vtf3 tf3 0 0
vtf2 tf2 0 0
vtf1 tf1 0 0
vtf0 tf0 0 0
vts4 ts4 0 0
vts3 ts3 0 0
vts2 ts2 0 0
vts1 ts1 0 0
vts0 ts0 0 0

* load: 1 mA, then 1 to 10 mA in 50 ns at 700 ns; a sink that collapses below about 100 mV
vload_set load_set 0 pwl(0 1m 700n 1m 750n 10m)
bload vout 0 i=v(load_set)*tanh(max(v(vout),0)/50m)

* time since FROZEN last rose after the step: the run stops 200 ns after the loop froze again
bfrozen_for 0 frozen_for i=time > 700e-9 && v(frozen) > {vdd/2} ? 1u : -1m*v(frozen_for)
cfrozen_for frozen_for 0 1p

.ic v(vout)={vref} v(frozen_for)=0
* 1 Tohm from every node to ground: at slow_cold the operating point failed (gmin and source
* stepping both) once the controller's delay cells joined the top
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(frozen_for) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4)
+ v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
+ v(xdut.fine_on0) v(xdut.fine_on1) v(xdut.fine_on2) v(xdut.fine_on3) v(xdut.fine_on4) v(xdut.fine_on5) v(xdut.fine_on6) v(xdut.fine_on7) v(xdut.fine_on8) v(xdut.fine_on9) v(xdut.fine_on10) v(xdut.fine_on11) v(xdut.fine_on12) v(xdut.fine_on13) v(xdut.fine_on14) v(xdut.fine_on15) v(xdut.fine_on16) v(xdut.fine_on17) v(xdut.fine_on18) v(xdut.fine_on19) v(xdut.fine_on20) v(xdut.fine_on21) v(xdut.fine_on22) v(xdut.fine_on23) v(xdut.fine_on24) v(xdut.fine_on25) v(xdut.fine_on26) v(xdut.fine_on27) v(xdut.fine_on28) v(xdut.fine_on29) v(xdut.fine_on30) v(xdut.fine_on31) v(xdut.fine_on32) v(xdut.fine_on33) v(xdut.fine_on34) v(xdut.fine_on35)
.tran 0.1n 1.5u

.control
set wr_singlescale
set wr_vecnames
stop when v(frozen_for) > 0.2
run
wrdata load_step.dat v(vout) v(frozen) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7)  v(xdut.coarse_on8) v(xdut.fine_on0) v(xdut.fine_on1) v(xdut.fine_on2) v(xdut.fine_on3) v(xdut.fine_on4) v(xdut.fine_on5) v(xdut.fine_on6) v(xdut.fine_on7) v(xdut.fine_on8) v(xdut.fine_on9) v(xdut.fine_on10) v(xdut.fine_on11) v(xdut.fine_on12) v(xdut.fine_on13) v(xdut.fine_on14) v(xdut.fine_on15) v(xdut.fine_on16) v(xdut.fine_on17) v(xdut.fine_on18) v(xdut.fine_on19) v(xdut.fine_on20) v(xdut.fine_on21) v(xdut.fine_on22) v(xdut.fine_on23) v(xdut.fine_on24) v(xdut.fine_on25) v(xdut.fine_on26) v(xdut.fine_on27) v(xdut.fine_on28) v(xdut.fine_on29) v(xdut.fine_on30) v(xdut.fine_on31) v(xdut.fine_on32) v(xdut.fine_on33) v(xdut.fine_on34) v(xdut.fine_on35)
.endc
.end
