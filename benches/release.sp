* AlacrityRail release during the fine acquisition after a load step
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* wake into 1 mA: power-down falls at 2 ns with the load present and VOUT precharged at
* the reference, as in the load step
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

* load: 1 to 10 mA in 50 ns at 350 ns, then 10 to 1 mA in 50 ns at 400 ns, while the fine
* loop acquires after the step's bursts; a sink that collapses below about 100 mV
vload_set load_set 0 pwl(0 1m 350n 1m 400n 10m 450n 1m)
bload vout 0 i=v(load_set)*tanh(max(v(vout),0)/50m)

.ic v(vout)={vref}
* 1 Tohm from every node to ground, as in the load step
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4)
+ v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.tran 0.1n 800n

.control
set wr_singlescale
set wr_vecnames
run
wrdata release.dat v(vout) v(frozen) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.endc
.end
