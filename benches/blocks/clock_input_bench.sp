* clock input block bench
.option method=gear reltol=1e-4
* VIN through 1 ohm with 1 nF
vsup vs 0 {vdd}
rin vs vin 1
cin vin 0 1n
* 500 MHz and 25 MHz through 50 ohm, 50 ps edges
vca cap 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rca cap clk_alert 50
vcf cfp 0 pulse(0 {vdd} 0.5n 50p 50p 19.95n 40n)
rcf cfp clk_fine 50
* PD low until 100 ns, then high through 1 kohm with a 100 ps edge
vpd pdp 0 pwl(0 0 100n 0 100.1n {vdd})
rpd pdp pd 1k
xc vin 0 pd clk_alert clk_fine aclk fclk clock_input
* pins: two alert comparators' CLK (3 fF each), the controller's input (sg13g2_buf_1 A, 2.3 fF)
cla1 aclk 0 3f
cla2 aclk 0 3f
clab aclk 0 2.3f
* pins: the fine comparator's CLK (5 fF), the controller's input (2.3 fF)
clf1 fclk 0 5f
clfb fclk 0 2.3f
.save v(vin) i(vsup) v(clk_alert) v(clk_fine) v(aclk) v(fclk)
.tran 1p 220n
.control
run
meas tran vhi find v(vin) at=50n
let v10 = 0.1*vhi
let v50 = 0.5*vhi
let v90 = 0.9*vhi
* both clocks running: two fine periods; power-down: two fine periods, 40 ns after PD rises
meas tran isup avg i(vsup) from=20n to=100n
meas tran ipd avg i(vsup) from=140n to=220n
let clock_ua = -isup*1e6
let pd_na = -ipd*1e9
echo "clock_ua = $&clock_ua"
echo "pd_na = $&pd_na"
meas tran tr10 when v(aclk)=$&v10 rise=30
meas tran tr90 when v(aclk)=$&v90 rise=30
meas tran tf90 when v(aclk)=$&v90 fall=30
meas tran tf10 when v(aclk)=$&v10 fall=30
let aclk_rise_ps = (tr90-tr10)*1e12
let aclk_fall_ps = (tf10-tf90)*1e12
echo "aclk_rise_ps = $&aclk_rise_ps"
echo "aclk_fall_ps = $&aclk_fall_ps"
* outputs are the pins' complements: delay from a pin's rising edge to the output's falling edge
meas tran tin when v(clk_alert)=$&v50 rise=30
meas tran tout when v(aclk)=$&v50 fall=30
let delay_ps = (tout-tin)*1e12
echo "delay_ps = $&delay_ps"
meas tran fr10 when v(fclk)=$&v10 rise=2
meas tran fr90 when v(fclk)=$&v90 rise=2
meas tran ff90 when v(fclk)=$&v90 fall=2
meas tran ff10 when v(fclk)=$&v10 fall=2
let fclk_rise_ps = (fr90-fr10)*1e12
let fclk_fall_ps = (ff10-ff90)*1e12
echo "fclk_rise_ps = $&fclk_rise_ps"
echo "fclk_fall_ps = $&fclk_fall_ps"
meas tran fin when v(clk_fine)=$&v50 rise=2
meas tran fout when v(fclk)=$&v50 fall=2
let fclk_delay_ps = (fout-fin)*1e12
echo "fclk_delay_ps = $&fclk_delay_ps"
* outputs in power-down: held low, clock coupling only
meas tran apdmax max v(aclk) from=120n to=220n
meas tran fpdmax max v(fclk) from=120n to=220n
let pd_out_max_mv = max(apdmax, fpdmax)*1000
echo "pd_out_max_mv = $&pd_out_max_mv"
.endc
