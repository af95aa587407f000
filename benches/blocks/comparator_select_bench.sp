* step comparator after a pair select change
* the select toggles with EN high; strobes follow it by 0.5 to 5 ns; VOUT sits between the taps,
* so that the lower pair says 0 and the upper pair 1
.option method=gear reltol=1e-4
* supply, 1 ohm and 1 nF
vsup vsup 0 {vdd}
rsup vsup vin 1
cdec vin 0 1n
* lower and upper taps through 10 kohm and 1 pF
vlo nlo 0 {vref-50m}
rlo nlo tlo 10k
xclo tlo 0 cap_cmim w=25.8u l=25.8u
vhi nhi 0 {vref+60m}
rhi nhi thi 10k
xchi thi 0 cap_cmim w=25.8u l=25.8u
* VOUT side through 1 ohm, 5 mV under the upper tap
vv nv 0 {vref+55m}
rv nv vout 1
* EN through 1 kohm, high from 1 ns
ven nen 0 PWL(0 0 1n 0 1.1n {vdd})
ren nen en 1k
vsel nsel 0 PWL(0 0 7.00n 0 7.10n {vdd} 19.00n {vdd} 19.10n 0 31.00n 0 31.10n {vdd} 43.00n {vdd} 43.10n 0 55.00n 0 55.10n {vdd} 67.00n {vdd} 67.10n 0 79.00n 0 79.10n {vdd} 91.00n {vdd} 91.10n 0 103.00n 0 103.10n {vdd} 115.00n {vdd} 115.10n 0 127.00n 0 127.10n {vdd} 139.00n {vdd} 139.10n 0)
rsel nsel selb 1k
* 0.6 ns strobes through 50 ohm, 50 ps edges
vst nst 0 PWL(0 0 4.00n 0 4.05n {vdd} 4.65n {vdd} 4.70n 0 7.50n 0 7.55n {vdd} 8.15n {vdd} 8.20n 0 16.00n 0 16.05n {vdd} 16.65n {vdd} 16.70n 0 19.50n 0 19.55n {vdd} 20.15n {vdd} 20.20n 0 28.00n 0 28.05n {vdd} 28.65n {vdd} 28.70n 0 32.00n 0 32.05n {vdd} 32.65n {vdd} 32.70n 0 40.00n 0 40.05n {vdd} 40.65n {vdd} 40.70n 0 44.00n 0 44.05n {vdd} 44.65n {vdd} 44.70n 0 52.00n 0 52.05n {vdd} 52.65n {vdd} 52.70n 0 57.00n 0 57.05n {vdd} 57.65n {vdd} 57.70n 0 64.00n 0 64.05n {vdd} 64.65n {vdd} 64.70n 0 69.00n 0 69.05n {vdd} 69.65n {vdd} 69.70n 0 76.00n 0 76.05n {vdd} 76.65n {vdd} 76.70n 0 82.00n 0 82.05n {vdd} 82.65n {vdd} 82.70n 0 88.00n 0 88.05n {vdd} 88.65n {vdd} 88.70n 0 94.00n 0 94.05n {vdd} 94.65n {vdd} 94.70n 0 100.00n 0 100.05n {vdd} 100.65n {vdd} 100.70n 0 107.00n 0 107.05n {vdd} 107.65n {vdd} 107.70n 0 112.00n 0 112.05n {vdd} 112.65n {vdd} 112.70n 0 119.00n 0 119.05n {vdd} 119.65n {vdd} 119.70n 0 124.00n 0 124.05n {vdd} 124.65n {vdd} 124.70n 0 132.00n 0 132.05n {vdd} 132.65n {vdd} 132.70n 0 136.00n 0 136.05n {vdd} 136.65n {vdd} 136.70n 0 144.00n 0 144.05n {vdd} 144.65n {vdd} 144.70n 0)
rst nst strobe 50
xdut vin 0 tlo vout thi vout strobe selb en out done comparator_step
cout out 0 5f
cdone done 0 2f
.control
tran 5p 148n
let vh = 0.5*v(vin)[0]
meas tran o0 find v(out) at=9.00n
let ok0 = o0 gt vh
echo "select_ok_upper_500ps = $&ok0"
meas tran o1 find v(out) at=21.00n
let ok1 = o1 lt vh
echo "select_ok_lower_500ps = $&ok1"
meas tran o2 find v(out) at=33.50n
let ok2 = o2 gt vh
echo "select_ok_upper_1000ps = $&ok2"
meas tran o3 find v(out) at=45.50n
let ok3 = o3 lt vh
echo "select_ok_lower_1000ps = $&ok3"
meas tran o4 find v(out) at=58.50n
let ok4 = o4 gt vh
echo "select_ok_upper_2000ps = $&ok4"
meas tran o5 find v(out) at=70.50n
let ok5 = o5 lt vh
echo "select_ok_lower_2000ps = $&ok5"
meas tran o6 find v(out) at=83.50n
let ok6 = o6 gt vh
echo "select_ok_upper_3000ps = $&ok6"
meas tran o7 find v(out) at=95.50n
let ok7 = o7 lt vh
echo "select_ok_lower_3000ps = $&ok7"
meas tran o8 find v(out) at=108.50n
let ok8 = o8 gt vh
echo "select_ok_upper_4000ps = $&ok8"
meas tran o9 find v(out) at=120.50n
let ok9 = o9 lt vh
echo "select_ok_lower_4000ps = $&ok9"
meas tran o10 find v(out) at=133.50n
let ok10 = o10 gt vh
echo "select_ok_upper_5000ps = $&ok10"
meas tran o11 find v(out) at=145.50n
let ok11 = o11 lt vh
echo "select_ok_lower_5000ps = $&ok11"
.endc
.end
