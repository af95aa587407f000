* clock input of AlacrityRail

* 2-input NOR; PD PMOS at the VIN end so the stack node stays off VIN in power-down
.subckt clock_input_nor VIN VSS pd a y wn=0.3u wp=1.2u
xppd m pd VIN VIN sg13_lv_pmos w={wp} l=0.13u ng=1
xpa y a m VIN sg13_lv_pmos w={wp} l=0.13u ng=1
xnpd y pd VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
xna y a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends clock_input_nor

.subckt clock_input_inv VIN VSS a y wn=0.3u wp=0.6u
xp y a VIN VIN sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends clock_input_inv

.subckt clock_input VIN VSS PD CLK_ALERT CLK_FINE ACLK FCLK
* alert clock: NOR(PD, CLK) = ~CLK, NOR(PD, ~CLK) = CLK, two inverters; all held low in power-down
* stage sizes taper about 3x towards 45 fF at the output
xa1 VIN VSS PD CLK_ALERT a1 clock_input_nor wn=0.3u wp=0.6u
xa2 VIN VSS PD a1 a2 clock_input_nor wn=0.5u wp=2u
xa3 VIN VSS a2 a3 clock_input_inv wn=1.2u wp=2.4u
* 45 fF at slow_cold: 4 um PMOS gave 124 ps, 10 um gives 75 ps (50 ps target not yet met)
xa4 VIN VSS a3 ACLK clock_input_inv wn=5u wp=10u
* wire estimate: clock line to two comparators and the controller bridge
cwa ACLK VSS 20f
* fine clock: same chain
xf1 VIN VSS PD CLK_FINE f1 clock_input_nor wn=0.3u wp=0.6u
xf2 VIN VSS PD f1 f2 clock_input_nor wn=0.5u wp=2u
xf3 VIN VSS f2 f3 clock_input_inv wn=1.2u wp=2.4u
xf4 VIN VSS f3 FCLK clock_input_inv wn=5u wp=10u
* wire estimate: clock line to the fine comparator and the controller bridge
cwf FCLK VSS 20f
.ends clock_input
