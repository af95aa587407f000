* AlacrityRail load step
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* power-down off, test mode preloads the 1 mA code and releases at 20 ns
vpd pd_src 0 0
rpd pd_src pd 1k
vtest_en test_en_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rtest_en test_en_src test_en 1k

* coarse 0, fine 13: about 1 mA at typical (pmos_switch table, 80 uA a finger at 0.8 V)
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
vtf5 tf5 0 0
vtf4 tf4 0 0
vtf3 tf3_src 0 {vdd}
rtf3 tf3_src tf3 1k
vtf2 tf2_src 0 {vdd}
rtf2 tf2_src tf2 1k
vtf1 tf1 0 0
vtf0 tf0_src 0 {vdd}
rtf0 tf0_src tf0 1k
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

* load: 1 mA, then 1 to 10 mA in 50 ns at 350 ns
iload vout 0 pwl(0 1m 350n 1m 400n 10m)

.ic v(vout)=0.8
* 1 Tohm from every node to ground: at slow_cold the operating point failed (gmin and source
* stepping both) once the controller's delay cells joined the top
.option method=trap reltol=1e-3 rshunt=1e12
.save v(vout) v(frozen) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4)
+ v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.tran 0.1n 1.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata load_step.dat v(vout) v(frozen) v(xdut.coarse_on1) v(xdut.coarse_on2) v(xdut.coarse_on3) v(xdut.coarse_on4) v(xdut.coarse_on5) v(xdut.coarse_on6) v(xdut.coarse_on7) v(xdut.coarse_on8)
.endc
.end
