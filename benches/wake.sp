* AlacrityRail wake-up from power-down
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* power-down falls at 20 ns, through 1 kohm with a 100 ps edge
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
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

* output discharged, 1 mA load from the start; the sink collapses below about 100 mV, as a
* real load does, instead of driving VOUT negative while PD is high
bload vout 0 i=1m*tanh(max(v(vout),0)/50m)
* the time frozen, which falls back to 0 when the loop wakes: the run stops once the loop has
* stayed frozen for 400 ns, or at 1.2 us
bfrozen_for 0 frozen_for i=v(frozen) > {vdd/2} ? 1u : -1m*v(frozen_for)
cfrozen_for frozen_for 0 1p
.ic v(vout)=0 v(frozen_for)=0
* 1 Tohm from every node to ground: with PD high the ladder's taps float, and at slow_cold the
* operating point failed on them once the controller's delay cells joined the top
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(frozen_for)
.tran 0.1n 1.2u

.control
set wr_singlescale
set wr_vecnames
stop when v(frozen_for) > 0.4
run
wrdata wake.dat v(vout) v(frozen)
.endc
.end
