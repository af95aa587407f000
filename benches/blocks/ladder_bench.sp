* ladder block bench
.option method=gear reltol=1e-4
vsup vs 0 {vdd}
rin vs vin 1
cin vin 0 1n
vvref vrs 0 {vref}
rvref vrs vref 1k
vout vout 0 0.8
* EN on until 5 us; DIR and EMG on at 2 us
ven enp 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
ren enp en 1k
vdir dirp 0 pwl(0 0 2u 0 2.0001u {vdd})
rdir dirp dir 1k
vemu emup 0 pwl(0 0 2u 0 2.0001u {vdd})
remu emup emg_up 1k
vemd emdp 0 pwl(0 0 2u 0 2.0001u {vdd})
remd emdp emg_dn 1k
* comparator inputs, 10 fF; V_UP's returns to a kick node stepping by VIN at 4 us
vkick kick 0 pwl(0 0 4u 0 4.00005u {vdd})
cup v_up kick 10f
cdn v_dn 0 10f
cs1 s1 0 10f
cs2 s2 0 10f
cs3 s3 0 10f
cs4 s4 0 10f
cs5 s5 0 10f
cs6 s6 0 10f
cs7 s7 0 10f
xl vin 0 vref vout en dir emg_up emg_dn v_up v_dn s1 s2 s3 s4 s5 s6 s7 ladder
.save i(vsup) i(vvref) i(vout) v(vref) v(v_up) v(v_dn) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(xl.tp80)
.tran 1n 8u
.control
run
meas tran isup1 avg i(vsup) from=1.8u to=1.9u
meas tran ivr1 avg i(vvref) from=1.8u to=1.9u
meas tran iout1 avg i(vout) from=1.8u to=1.9u
let ladder_ua = -isup1*1e6
let vref_net_ua = -ivr1*1e6
let bleeder_ua = -iout1*1e6
echo "ladder_ua = $&ladder_ua"
echo "vref_net_ua = $&vref_net_ua"
echo "bleeder_ua = $&bleeder_ua"
let d = (v(v_up)-v(vref))*1000
meas tran v_up_mv find d at=1.9u
meas tran v_up_emg_mv find d at=3.9u
let d = (v(v_dn)-v(vref))*1000
meas tran v_dn_mv find d at=1.9u
meas tran v_dn_emg_mv find d at=3.9u
let k = 1
while k <= 7
  let d = (v(s{$&k})-v(vref))*1000
  meas tran up find d at=1.9u
  meas tran lo find d at=3.9u
  echo "step_ref_{$&k}_dir0_mv = $&up"
  echo "step_ref_{$&k}_dir1_mv = $&lo"
  let k = k + 1
end
meas tran tap0 find v(xl.tp80) at=3.99u
meas tran tapmax max v(xl.tp80) from=4u to=4.5u
meas tran tap1 find v(xl.tp80) at=4.05u
meas tran out1 find v(v_up) at=4.001u
let kick_mv = (tapmax-tap0)*1000
let kick_out_1ns_mv = (out1-tap0)*1000
echo "kick_mv = $&kick_mv"
echo "kick_out_1ns_mv = $&kick_out_1ns_mv"
meas tran isup0 avg i(vsup) from=7.5u to=8u
meas tran iout0 avg i(vout) from=7.5u to=8u
let off_na = (-isup0-iout0)*1e9
echo "off_na = $&off_na"
.endc
