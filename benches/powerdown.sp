* AlacrityRail power-down current
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* power-down held, bench clocks running, test pins low
vpd pd_src 0 {vdd}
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

* output discharged, no load
.ic v(vout)=0
.save i(vsupply)
.option method=gear reltol=1e-3
.tran 0.1n 200n

.control
set wr_singlescale
set wr_vecnames
run
wrdata powerdown.dat i(vsupply)
.endc
.end
