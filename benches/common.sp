* AlacrityRail bench sources

* supply through 1 ohm with 1 nF of bench decoupling
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
csupply vin 0 1n

* reference through 1 kohm
vreference vreference 0 {vref}
rreference vreference vref 1k

* clocks through 50 ohm, 50 ps edges
vclk_alert clk_alert_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)
rclk_alert clk_alert_src clk_alert 50
vclk_fine clk_fine_src 0 pulse(0 {vdd} 1n 50p 50p 19.95n 40n)
rclk_fine clk_fine_src clk_fine 50

* regulator
xdut vin 0 vout vref clk_alert clk_fine pd test_en
+ tc3 tc2 tc1 tc0 tf5 tf4 tf3 tf2 tf1 tf0
+ ts4 ts3 ts2 ts1 ts0 test_decision frozen alacrityrail
ctest_decision test_decision 0 5f
cfrozen frozen 0 5f
