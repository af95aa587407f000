* comparator offset by bisection
.param vdn={vref-18m} vedn={vref-200m} vlo={vref-50m} vhi={vref+60m}
.option method=gear reltol=1e-4
Vsup vsup 0 {vdd}
Rsal vsup vdal 1
Cdal vdal 0 1n
Rsst vsup vdst 1
Cdst vdst 0 1n
* one clock edge
Vck nck 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Rck nck ck 50
Ven nen 0 {vdd}
Ren nen en 1k
Vsel nsel 0 0
Rsel nsel selb 1k
* stiff taps and VOUT sides
Vtdn ntdn 0 {vdn}
Rtdn ntdn tdn 1
Vtedn ntedn 0 {vedn}
Rtedn ntedn tedn 1
Vtlo ntlo 0 {vlo}
Rtlo ntlo tlo 1
Vthi nthi 0 {vhi}
Rthi nthi thi 1
Vval nval 0 {vdn}
Rval nval val 1
Cval val 0 200p
Vvst nvst 0 {vlo}
Rvst nvst vst 1
Cvst vst 0 200p
* alert dn and step
Xal vdal 0 tdn val tedn val ck selb en vdal outal comparator
Xst vdst 0 tlo vst thi vst ck selb en vdst outst donest comparator_step
Clal outal 0 5f
Clst outst 0 5f
Cldone donest 0 5f
.save v(outal) v(outst) v(vsup)
.control
* bisection, pair A then B: ten steps from +-20 mV leave 0.04 mV, a hundredth of a sigma
* state kept in the const plot
tran 5p 0.5n
let vv = v(vsup)[0]
set vddv = "$&vv"
destroy all
let vdd = $vddv
let half = 0.5*vdd
let pass = 0
while pass < 2
  if pass = 0
    let ta = 0.8 - 18e-3
    let ts = 0.8 - 50e-3
    alter vsel dc = 0
  else
    let ta = 0.8 - 200e-3
    let ts = 0.8 + 60e-3
    alter vsel dc = $&vdd
  end
  let loa = -20e-3
  let hia = 20e-3
  let los = -20e-3
  let his = 20e-3
  let k = 0
  while k < 10
    let ma = (loa + hia)/2
    let ms = (los + his)/2
    let va = ta + ma
    let vs = ts + ms
    alter vval dc = $&va
    alter vvst dc = $&vs
    tran 5p 2.95n
    meas tran oa find v(outal) at=2.9n
    meas tran os find v(outst) at=2.9n
    set oav = "$&oa"
    set osv = "$&os"
    destroy all
    let oa1 = $oav
    let os1 = $osv
    if oa1 > half
      let loa = ma
    else
      let hia = ma
    end
    if os1 > half
      let los = ms
    else
      let his = ms
    end
    let k = k + 1
  end
  if pass = 0
    let alert_window_mv = (loa + hia)/2*1e3
    let step_lower_mv = (los + his)/2*1e3
  else
    let alert_emergency_mv = (loa + hia)/2*1e3
    let step_upper_mv = (los + his)/2*1e3
  end
  let pass = pass + 1
end
echo "alert_window_mv = $&alert_window_mv"
echo "alert_emergency_mv = $&alert_emergency_mv"
echo "step_lower_mv = $&step_lower_mv"
echo "step_upper_mv = $&step_upper_mv"
.endc
.end
