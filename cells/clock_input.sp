* clock input of AlacrityRail

* 2-input NOR, PD first: its PMOS at the VIN end cuts the stack node from VIN in power-down,
* so no node toggles; its gate is static, so it is wide at no switching cost
.subckt clock_input_nor VIN VSS pd a y
* 24 um: a quarter of the stack's on-resistance, so the clock PMOS sets the rising edge
xppd m pd VIN VIN sg13_lv_pmos w=24u l=0.13u ng=3
* 6.4 um in two fingers (shared drain): 18.3 fF of pins and wire plus its own drains, about 44 ps rising at
* slow_cold; 5.6 um gave 47 ps (too little margin), 7.2 um 39 ps for 1 uA more
xpa y a m VIN sg13_lv_pmos w=6.4u l=0.13u ng=2
* minimum that holds the output low in power-down while the clock NMOS is off
xnpd y pd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 2.1 um: about 44 ps falling at slow_cold into the same load (1.8 um gave 50 ps; two fingers were weaker)
xna y a VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=1
.ends clock_input_nor

* One NOR stage per clock, driven from the 50 ohm clock pin: a second stage would add its input and
* drains (about 10 fF at 500 MHz, 6 uA) to the 20 uA budget; outputs are the pins' complements, low in power-down
.subckt clock_input VIN VSS PD CLK_ALERT CLK_FINE ACLK FCLK
xa VIN VSS PD CLK_ALERT ACLK clock_input_nor
* wire estimate: clock line to two comparators and the controller bridge
cwa ACLK VSS 10f
* same stage: the fine clock's load (17.3 fF) is within 1 fF of the alert clock's
xf VIN VSS PD CLK_FINE FCLK clock_input_nor
* wire estimate: clock line to the fine comparator and the controller bridge
cwf FCLK VSS 10f
.ends clock_input
