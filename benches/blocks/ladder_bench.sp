* ladder block bench
.option method=gear reltol=1e-4
* VIN through 1 ohm with 1 nF
vsup vs 0 {vdd}
rin vs vin 1
cin vin 0 1n
* VREF from 0.8 V through 1 kohm; VOUT forced at 0.8 V
vvref vrs 0 {vref}
rvref vrs vref 1k
vout vout 0 0.8
* EN low (power-down) until 20 ns, then high through 1 kohm with a 100 ps edge
ven enp 0 pwl(0 0 20n 0 20.1n {vdd})
* raised to vdd only for the Thevenin operating points after the transient
venop enq enp dc 0
ren enq en 1k
xl vin 0 vref vout en v_up v_dn emg_up emg_dn fine_up fine_dn
+ step_lo1 step_lo2 step_lo3 step_lo4 step_lo5 step_lo6 step_lo7
+ step_hi1 step_hi2 step_hi3 step_hi4 step_hi5 step_hi6 step_hi7 ladder
* Thevenin test currents, off in the transient
it_v_up 0 v_up dc 0
it_v_dn 0 v_dn dc 0
it_emg_up 0 emg_up dc 0
it_emg_dn 0 emg_dn dc 0
it_fine_up 0 fine_up dc 0
it_fine_dn 0 fine_dn dc 0
it_step_lo1 0 step_lo1 dc 0
it_step_lo2 0 step_lo2 dc 0
it_step_lo3 0 step_lo3 dc 0
it_step_lo4 0 step_lo4 dc 0
it_step_lo5 0 step_lo5 dc 0
it_step_lo6 0 step_lo6 dc 0
it_step_lo7 0 step_lo7 dc 0
it_step_hi1 0 step_hi1 dc 0
it_step_hi2 0 step_hi2 dc 0
it_step_hi3 0 step_hi3 dc 0
it_step_hi4 0 step_hi4 dc 0
it_step_hi5 0 step_hi5 dc 0
it_step_hi6 0 step_hi6 dc 0
it_step_hi7 0 step_hi7 dc 0
* comparator inputs, 10 fF each; the fine comparator's pair on VREF
cvup v_up 0 10f
cvdn v_dn 0 10f
ceup emg_up 0 10f
cedn emg_dn 0 10f
cfup fine_up 0 10f
cfdn fine_dn 0 10f
cref vref 0 10f
cl1 step_lo1 0 10f
cl2 step_lo2 0 10f
cl3 step_lo3 0 10f
cl4 step_lo4 0 10f
cl5 step_lo5 0 10f
cl6 step_lo6 0 10f
cl7 step_lo7 0 10f
ch1 step_hi1 0 10f
ch2 step_hi2 0 10f
ch3 step_hi3 0 10f
ch4 step_hi4 0 10f
ch5 step_hi5 0 10f
ch6 step_hi6 0 10f
ch7 step_hi7 0 10f
.save v(vs) i(vsup) i(vvref) i(vout) v(vref) v(v_up) v(v_dn) v(emg_up) v(emg_dn) v(fine_up) v(fine_dn)
.save v(step_lo1) v(step_lo2) v(step_lo3) v(step_lo4) v(step_lo5) v(step_lo6) v(step_lo7)
.save v(step_hi1) v(step_hi2) v(step_hi3) v(step_hi4) v(step_hi5) v(step_hi6) v(step_hi7)
.tran 0.1n 320n
.control
run
* power-down: the operating point with EN low
meas tran isup0 avg i(vsup) from=5n to=15n
meas tran iref0 avg i(vvref) from=5n to=15n
meas tran iout0 avg i(vout) from=5n to=15n
let off_na = (abs(isup0)+abs(iref0)+abs(iout0))*1e9
* enabled: means over the last 20 ns
meas tran isup1 avg i(vsup) from=300n to=320n
meas tran iref1 avg i(vvref) from=300n to=320n
meas tran iout1 avg i(vout) from=300n to=320n
let ladder_ua = -isup1*1e6
let vref_net_ua = -iref1*1e6
let bleeder_ua = -iout1*1e6
meas tran vref_fin avg v(vref) from=300n to=320n
let vref_shift_mv = (vref_fin-0.8)*1000
echo "ladder_ua = $&ladder_ua"
echo "vref_net_ua = $&vref_net_ua"
echo "bleeder_ua = $&bleeder_ua"
echo "off_na = $&off_na"
echo "vref_shift_mv = $&vref_shift_mv"
* each tap: value against VREF, and the last time it is more than 1 mV from its final value
let settle_ns = 0
set slowtap = none
let k = 0
foreach tap vref v_up v_dn emg_up emg_dn fine_up fine_dn step_lo1 step_lo2 step_lo3 step_lo4 step_lo5 step_lo6 step_lo7 step_hi1 step_hi2 step_hi3 step_hi4 step_hi5 step_hi6 step_hi7
  let k = k + 1
  meas tran fin avg v($tap) from=300n to=320n
  let ofs = (fin-vref_fin)*1000
  let err = abs(v($tap)-fin)
  meas tran emax max err from=20n to=320n
  let ts = 0
  if emax > 1m
    meas tran tlast when err=1m cross=last
    let ts = (tlast-20n)*1e9
    unlet tlast
  end
  if ts > settle_ns
    let settle_ns = ts
    set slowtap = $tap
  end
  if k > 1
    echo "{$tap}_mv = $&ofs"
  end
  echo "{$tap}_settle_ns = $&ts"
end
echo "settle_ns = $&settle_ns"
echo "settle_tap_{$slowtap} = $&settle_ns"
* Thevenin resistance of each tap: 1 uA into it, EN held high, operating points
meas tran vhi find v(vs) at=300n
alter venop dc=$&vhi
set rmax = 0
set rthtap = none
foreach tap v_up v_dn emg_up emg_dn fine_up fine_dn step_lo1 step_lo2 step_lo3 step_lo4 step_lo5 step_lo6 step_lo7 step_hi1 step_hi2 step_hi3 step_hi4 step_hi5 step_hi6 step_hi7
  op
  let a = v($tap)
  set v0 = $&a
  alter it_$tap dc=1u
  op
  let r = (v($tap)-$v0)/1u/1k
  echo "rth_{$tap}_kohm = $&r"
  if r > $rmax
    set rmax = $&r
    set rthtap = $tap
  end
  alter it_$tap dc=0
end
echo "rth_max_kohm = $rmax"
echo "rth_max_tap_{$rthtap} = $rmax"
.endc
