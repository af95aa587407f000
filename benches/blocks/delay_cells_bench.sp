* delay cells block bench
* The controller's asynchronous delays as the top runs them: kit cells on VIN, driven with the
* output bridge's 40 ps edges, each output loaded as in the top (2 fF wire estimate, input bridge).
.option method=gear reltol=1e-4
vsup vin 0 {vdd}
* one edge up at 1 ns, one down at 12 ns
vdrive a 0 pwl(0 0 1n 0 1.04n {vdd} 12n {vdd} 12.04n 0)

* launch and Delay2: one dlygate4sd3 and one buffer
xlaunch_wait lw a vin 0 sg13g2_dlygate4sd3_1
xlaunch_drive launch lw vin 0 sg13g2_buf_1
claunch launch 0 2f  $ wire estimate, as in the top
* strobe: one buffer
xstrobe_drive strobe a vin 0 sg13g2_buf_1
cstrobe strobe 0 2f  $ wire estimate, as in the top
* removal gap: 11 dlygate4sd3 in a chain, as in the top
xgap1 g1 a vin 0 sg13g2_dlygate4sd3_1
xgap2 g2 g1 vin 0 sg13g2_dlygate4sd3_1
xgap3 g3 g2 vin 0 sg13g2_dlygate4sd3_1
xgap4 g4 g3 vin 0 sg13g2_dlygate4sd3_1
xgap5 g5 g4 vin 0 sg13g2_dlygate4sd3_1
xgap6 g6 g5 vin 0 sg13g2_dlygate4sd3_1
xgap7 g7 g6 vin 0 sg13g2_dlygate4sd3_1
xgap8 g8 g7 vin 0 sg13g2_dlygate4sd3_1
xgap9 g9 g8 vin 0 sg13g2_dlygate4sd3_1
xgap10 g10 g9 vin 0 sg13g2_dlygate4sd3_1
xgap11 gap g10 vin 0 sg13g2_dlygate4sd3_1
cgap gap 0 2f  $ wire estimate, as in the top

.save v(vin) v(a) v(launch) v(strobe) v(gap)
.tran 2p 24n
.control
set num_threads=1
run
let half = 0.5*v(vin)[0]
meas tran launch_rise trig v(a) val=$&half rise=1 targ v(launch) val=$&half rise=1
meas tran launch_fall trig v(a) val=$&half fall=1 targ v(launch) val=$&half fall=1
meas tran strobe_rise trig v(a) val=$&half rise=1 targ v(strobe) val=$&half rise=1
meas tran strobe_fall trig v(a) val=$&half fall=1 targ v(strobe) val=$&half fall=1
meas tran gap_rise trig v(a) val=$&half rise=1 targ v(gap) val=$&half rise=1
meas tran gap_fall trig v(a) val=$&half fall=1 targ v(gap) val=$&half fall=1
* the launch and Delay2 are the same cells: Delay2 either edge, since the code's parity goes both ways
let launch_ps = 1e12*launch_rise
let launch_fall_ps = 1e12*launch_fall
let delay2_ps = 1e12*((launch_rise gt launch_fall)*launch_rise + (launch_rise le launch_fall)*launch_fall)
let strobe_ps = 1e12*strobe_rise
let strobe_fall_ps = 1e12*strobe_fall
let gap_ps = 1e12*((gap_rise gt gap_fall)*gap_rise + (gap_rise le gap_fall)*gap_fall)
let gap_rise_ps = 1e12*gap_rise
let gap_fall_ps = 1e12*gap_fall
echo "launch_ps = $&launch_ps"
echo "launch_fall_ps = $&launch_fall_ps"
echo "delay2_ps = $&delay2_ps"
echo "strobe_ps = $&strobe_ps"
echo "strobe_fall_ps = $&strobe_fall_ps"
echo "gap_ps = $&gap_ps"
echo "gap_rise_ps = $&gap_rise_ps"
echo "gap_fall_ps = $&gap_fall_ps"
let launch_strobe_ps = launch_ps + strobe_ps
echo "launch_strobe_ps = $&launch_strobe_ps"
.endc
.end
