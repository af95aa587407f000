* AlacrityRail quiescent current in freeze mode
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/common.sp

* power-down off, test mode preloads the no-load code and releases at 20 ns
vpd pd_src 0 0
rpd pd_src pd 1k
vtest_en test_en_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rtest_en test_en_src test_en 1k

* coarse 0, fine 0: no load, so the loop comes to rest pinned at fine 0 and freezes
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

* no load: the bleeder alone draws from VOUT

.ic v(vout)=0.8
.option method=trap reltol=1e-3
.save i(vsupply) v(frozen) v(vout)
.tran 0.1n 700n

.control
set wr_singlescale
set wr_vecnames
run
wrdata quiescent.dat i(vsupply) v(frozen) v(vout)
.endc
.end
