* step comparator start-up after enable
* strobes follow EN by 0.3 to 2 ns; VOUT 5 mV beyond the lower tap either way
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
* VOUT sides through 1 ohm: below the tap (OUT must be 1) and above it (OUT must be 0)
vvl nvl 0 {vref-55m}
rvl nvl voutl 1
vvh nvh 0 {vref-45m}
rvh nvh vouth 1
* lower-tap pair; EN through 1 kohm with 100 ps edges, 12 ns on and 8 ns off a window
vsel selb 0 0
ven nen 0 PWL(0 0 5n 0 5.1n {vdd} 17n {vdd} 17.1n 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0 45n 0 45.1n {vdd} 57n {vdd} 57.1n 0 65n 0 65.1n {vdd} 77n {vdd} 77.1n 0 85n 0 85.1n {vdd} 97n {vdd} 97.1n 0 105n 0 105.1n {vdd} 117n {vdd} 117.1n 0)
ren nen en 1k
* one 0.6 ns strobe a window, 50 ohm, 50 ps edges
vst nst 0 PWL(0 0 5.40n 0 5.45n {vdd} 6.05n {vdd} 6.10n 0 25.50n 0 25.55n {vdd} 26.15n {vdd} 26.20n 0 45.60n 0 45.65n {vdd} 46.25n {vdd} 46.30n 0 65.70n 0 65.75n {vdd} 66.35n {vdd} 66.40n 0 86.10n 0 86.15n {vdd} 86.75n {vdd} 86.80n 0 107.10n 0 107.15n {vdd} 107.75n {vdd} 107.80n 0)
rst nst strobe 50
xlow vin 0 tlo voutl thi voutl strobe selb en outl donel comparator_step
xhigh vin 0 tlo vouth thi vouth strobe selb en outh doneh comparator_step
cl outl 0 5f
ch outh 0 5f
cdl donel 0 2f
cdh doneh 0 2f
.control
tran 5p 125n
let vh = 0.5*v(vin)[0]
meas tran ol0 find v(outl) at=6.90n
meas tran oh0 find v(outh) at=6.90n
let ok0 = (ol0 gt vh)*(oh0 lt vh)
echo "startup_ok_300ps = $&ok0"
meas tran ol1 find v(outl) at=27.00n
meas tran oh1 find v(outh) at=27.00n
let ok1 = (ol1 gt vh)*(oh1 lt vh)
echo "startup_ok_400ps = $&ok1"
meas tran ol2 find v(outl) at=47.10n
meas tran oh2 find v(outh) at=47.10n
let ok2 = (ol2 gt vh)*(oh2 lt vh)
echo "startup_ok_500ps = $&ok2"
meas tran ol3 find v(outl) at=67.20n
meas tran oh3 find v(outh) at=67.20n
let ok3 = (ol3 gt vh)*(oh3 lt vh)
echo "startup_ok_600ps = $&ok3"
meas tran ol4 find v(outl) at=87.60n
meas tran oh4 find v(outh) at=87.60n
let ok4 = (ol4 gt vh)*(oh4 lt vh)
echo "startup_ok_1000ps = $&ok4"
meas tran ol5 find v(outl) at=108.60n
meas tran oh5 find v(outh) at=108.60n
let ok5 = (ol5 gt vh)*(oh5 lt vh)
echo "startup_ok_2000ps = $&ok5"
.endc
.end
