* fine comparator offset, successive approximation
.option method=gear reltol=1e-4
* supply, reference and taps as in the block bench
Vsup vsup 0 {vdd}
Rsup vsup vin 1
Cdec vin 0 1n
Vref nref 0 {vref}
Rref nref ref 1k
Xcref0 ref 0 cap_cmim w=57.7u l=57.7u
Xcref1 ref 0 cap_cmim w=57.7u l=57.7u
Xcref2 ref 0 cap_cmim w=57.7u l=57.7u
Xcref3 ref 0 cap_cmim w=57.7u l=57.7u
Vdn ndn 0 {vref-12m}
Rdn ndn tdn 10k
Xcdn tdn 0 cap_cmim w=25.8u l=25.8u
Vup nup 0 {vref+12m}
Rup nup tup 10k
Xcup tup 0 cap_cmim w=25.8u l=25.8u
* 250 MHz clock through 50 ohm, 50 ps edges; edge n at 2 ns + 4 ns n
Vclk nclk 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Rclk nclk clk 50
* pair k owns edges 15k to 15k+14: four to settle, eleven to search
Ven nen 0 PWL(0 0 0.5n 0 0.6n {vdd})
Ren nen en 1k
Vs1 ns1 0 PWL(0 0 60.5n 0 60.6n {vdd} 120.5n {vdd} 120.6n 0)
Rs1 ns1 sel1 1k
Vs2 ns2 0 PWL(0 0 120.5n 0 120.6n {vdd})
Rs2 ns2 sel2 1k
* one search node per pair: each decision after the fourth moves it by
* +-d0/2^i 1.2 ns after its edge (up when OUT = 1, INN below the trip
* level), leaving the preamp 2.8 ns to settle before the next edge
Vwin nwin 0 PULSE(0 1 3.2n 10p 10p 0.98n 4n)
.param d0=8m d12=16m
.func sgn() {(v(out) > 0.5*v(vin)) ? 1 : -1}
.func step(n0, d) {((time > (2n + 4n*(n0+4))) && (time < (2n + 4n*(n0+15)))) ? d/pow(2, floor((time - 2n)/4n) - (n0+4)) : 0}
Bs0 0 s0 I = {1p/1n}*v(nwin)*sgn()*step(0, d0)
Cs0 s0 0 1p
Rs0 s0 nref 1T
Bs1 0 s1 I = {1p/1n}*v(nwin)*sgn()*step(15, d12)
Cs1 s1 0 1p
Rs1l s1 ndn 1T
Bs2 0 s2 I = {1p/1n}*v(nwin)*sgn()*step(30, d12)
Cs2 s2 0 1p
Rs2l s2 nup 1T
* search nodes start at their thresholds: through 1 Tohm the operating point may leave them anywhere
.ic v(s0)={vref} v(s1)={vref-12m} v(s2)={vref+12m}
* VOUT side through 1 ohm, from the active search node
Binn ninn 0 V = (time < 60.5n) ? v(s0) : ((time < 120.5n) ? v(s1) : v(s2))
Rinn ninn inn 1
Xdut vin 0 inn ref tdn tup clk sel1 sel2 en vin out comparator_fine
Cout out 0 5f
.save v(out) v(s0) v(s1) v(s2) v(inn) v(nref) v(ndn) v(nup) v(clk)
.control
tran 5p 180.5n
meas tran trip0 find v(s0) at=60n
meas tran trip1 find v(s1) at=120n
meas tran trip2 find v(s2) at=180n
meas tran th0 find v(nref) at=60n
meas tran th1 find v(ndn) at=120n
meas tran th2 find v(nup) at=180n
let fine_offset_mv = (trip0 - th0)*1e3
let fine_low_mv = (trip1 - th1)*1e3
let fine_high_mv = (trip2 - th2)*1e3
echo "fine_offset_mv = $&fine_offset_mv"
echo "fine_low_mv = $&fine_low_mv"
echo "fine_high_mv = $&fine_high_mv"
.endc
.end
