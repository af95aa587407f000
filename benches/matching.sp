* AlacrityRail switch matching
.include $ROOT/top/alacrityrail.sp
.include $ROOT/benches/matching_codes.sp

* VIN forced at the pin, as a tester senses it
vsupply vin 0 {vdd}

* reference through 1 kohm
vreference vreference 0 {vref}
rreference vreference vref 1k

* bench clocks stopped
vclk_alert clk_alert 0 0
vclk_fine clk_fine 0 0

* regulator in test mode, no comparator selected
xdut vin 0 vout vref clk_alert clk_fine pd test_en
+ tc3 tc2 tc1 tc0 tf5 tf4 tf3 tf2 tf1 tf0
+ ts4 ts3 ts2 ts1 ts0 test_decision frozen alacrityrail
ctest_decision test_decision 0 5f
cfrozen frozen 0 5f
vpd pd 0 0
vtest_en test_en_src 0 {vdd}
rtest_en test_en_src test_en 1k
vts4 ts4 0 {vdd}
vts3 ts3 0 {vdd}
vts2 ts2 0 {vdd}
vts1 ts1 0 {vdd}
vts0 ts0 0 {vdd}

* VOUT forced at 0.7 V
vforce vout 0 0.7

.save i(vforce)
.option method=gear reltol=1e-3
* time step of at most 0.5 ns between the code edges: on sample 1 at typical the eight unit currents,
* the spread and the fine ratio came out the same to four digits as with 0.1 ns, in 28 CPU-seconds
* instead of 47
* eleven codes of 5 ns: coarse 0 to 8 with fine 0, then fine 0 and 36 (benches/matching.py)
.tran 0.5n 55n

.control
set wr_singlescale
set wr_vecnames
run
wrdata matching.dat i(vforce)
.endc
.end
