* power stage block bench
.option method=gear reltol=1e-4
* supply through 1 ohm with 1 nF; vam measures the array's pin current
vsup vsup 0 {vdd}
rsup vsup vdec 1
cdec vdec 0 1n
vam vdec vin 0
* VOUT forced at 0.8 V; vforce measures the current the switches deliver
vforce vout 0 0.8
* codes from 50 ohm drivers with 40 ps edges, as the controller's output bridge
* coarse unit 1 steps on at 5 ns and off at 15 ns; fine unit 0 at 25 ns and 35 ns; all on from 45 ns
vc1 c1s 0 pwl(0 0 5n 0 5.04n {vdd} 15n {vdd} 15.04n 0 45n 0 45.04n {vdd})
rc1 c1s c1 50
vf0 f0s 0 pwl(0 0 25n 0 25.04n {vdd} 35n {vdd} 35.04n 0 45n 0 45.04n {vdd})
rf0 f0s f0 50
vall alls 0 pwl(0 0 45n 0 45.04n {vdd})
rall alls all 50
xdut vin 0 vout c1 all all all all all all all
+ f0 all all all all all all all all all all all all all all all all all all all all all all all all all all all all all all all all all all all
+ power_stage
.save i(vforce) v(c1) v(f0)
.tran 5p 60n
.control
run
let iout = i(vforce)
let half = 0.5*v(c1)[length(v(c1))-1]
meas tran i0 avg iout from=3n to=5n
meas tran icoarse avg iout from=12n to=15n
meas tran ifine avg iout from=32n to=35n
meas tran iall avg iout from=55n to=60n
let unit_ma = (icoarse-i0)*1e3
let fine_ua = (ifine-i0)*1e6
let capacity_ma = iall*1e3
let c90 = i0 + 0.9*(icoarse-i0)
let f90 = i0 + 0.9*(ifine-i0)
meas tran tcode when v(c1)=$&half rise=1
meas tran tcoarse when iout=$&c90 rise=1 td=5n
meas tran tfcode when v(f0)=$&half rise=1
meas tran tfine when iout=$&f90 rise=1 td=25n
let coarse_edge_ps = (tcoarse-tcode)*1e12
let fine_edge_ps = (tfine-tfcode)*1e12
echo "unit_ma = $&unit_ma"
echo "fine_unit_ua = $&fine_ua"
echo "capacity_ma = $&capacity_ma"
echo "coarse_edge_ps = $&coarse_edge_ps"
echo "fine_edge_ps = $&fine_edge_ps"
.endc
.end
