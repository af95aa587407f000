* comparator block bench
.param od=5m
.option method=gear reltol=1e-4
* supply: VIN through 1 ohm with 1 nF decoupling; vam measures the cell pin current
Vsup vsup 0 {vdd}
Rsup vsup vdec 1
Cdec vdec 0 1n
Vam vdec vin 0
* reference and input: odd clock cycles see +od, even ones -od
Vref nref 0 {vref}
Rinn nref inn 1k
Cinn inn 0 200f
Vinp ninp 0 PULSE({vref-od} {vref+od} 1.5n 20p 20p 1.98n 4n)
Rinp ninp inp 1k
Cinp inp 0 200f
* 500 MHz clock through 50 ohm, 50 ps edges
Vclk nclk 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk nclk clk 50
* enable high until 30 ns, then low with the clock running
Ven nen 0 PWL(0 0 0.2n 0 0.3n {vdd} 30n {vdd} 30.1n 0)
Ren nen en 1k
Xdut vin 0 inp inn clk en out done comparator
Cout out 0 5f
Cdone done 0 5f
.save v(clk) v(out) v(done) v(vsup) i(vam)
.control
tran 2p 60n
let half = 0.5*v(vsup)[0]
let vddv = v(vsup)[0]
meas tran tpos trig v(clk) val=$&half rise=1 td=10.9n targ v(out) val=$&half rise=1 td=10.9n
meas tran tneg trig v(clk) val=$&half rise=1 td=12.9n targ v(out) val=$&half fall=1 td=12.9n
meas tran oh find v(out) at=11.9n
meas tran ol find v(out) at=13.9n
meas tran dh find v(done) at=11.9n
meas tran dl find v(done) at=12.9n
meas tran iavg avg i(vam) from=6.025n to=26.025n
meas tran ileak avg i(vam) from=40.025n to=60.025n
let decision_pos_ps = tpos*1e12
let decision_neg_ps = tneg*1e12
let decision_ps = max(decision_pos_ps, decision_neg_ps)
let toggle_ok = (oh gt 0.9*vddv) * (ol lt 0.1*vddv) * (dh gt 0.9*vddv) * (dl lt 0.1*vddv)
let energy_fj = iavg*vddv/500e6*1e15
let idle_na = ileak*1e9
echo "decision_pos_ps = $&decision_pos_ps"
echo "decision_neg_ps = $&decision_neg_ps"
echo "decision_ps = $&decision_ps"
echo "toggle_ok = $&toggle_ok"
echo "energy_fj = $&energy_fj"
echo "idle_na = $&idle_na"
.endc
.end
