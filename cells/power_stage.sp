* AlacrityRail switch array

* coarse slice: three tapered stages and a 32-finger switch
.subckt power_coarse_slice VIN VSS VOUT ON
* stages skewed for the turn-on edge (ON rising, gate falling), which the step timing depends on
* stage 1, small input load for the controller's bridge; NMOS 2x the table base for the falling n1
xp1 n1 ON VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ inverter_delay table base size
xn1 n1 ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ skewed: n1 falls on turn-on
* stage 2, PMOS taper 6 for the rising n2, NMOS minimum for the slower turn-off
xp2 n2 n1 VIN VIN sg13_lv_pmos w=6u l=0.13u ng=3  $ skewed: n2 rises on turn-on
xn2 n2 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ turn-off only
* stage 3, NMOS 16 um pulls about 50 fF of switch gate and wire low; PMOS sized for turn-off
xn3 gate n2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ skewed: gate falls on turn-on
xp3 gate n2 VIN VIN sg13_lv_pmos w=8u l=0.13u ng=4  $ turn-off within about 150 ps
* 32 fingers of 0.55 um: 2.04 mA at 0.7 V, slow_cold (pmos_switch table, 63.7 uA a finger)
xsw VOUT gate VIN VIN sg13_lv_pmos w=17.6u l=0.13u ng=32
cgate gate VSS 20f  $ wire estimate
.ends power_coarse_slice

* fine slice: one inverter and one finger of the coarse switch
.subckt power_fine_slice VIN VSS VOUT ON
xp1 gate ON VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ inverter_delay table base size
xn1 gate ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* one 0.55 um finger: 1/32 of a coarse unit, same narrow-width and edge effects
xsw VOUT gate VIN VIN sg13_lv_pmos w=0.55u l=0.13u ng=1
cgate gate VSS 5f  $ wire estimate
.ends power_fine_slice

.subckt power_stage VIN VSS VOUT COARSE_ON1 COARSE_ON2 COARSE_ON3 COARSE_ON4 COARSE_ON5 COARSE_ON6 COARSE_ON7 COARSE_ON8
+ FINE_ON0 FINE_ON1 FINE_ON2 FINE_ON3 FINE_ON4 FINE_ON5 FINE_ON6 FINE_ON7 FINE_ON8 FINE_ON9 FINE_ON10 FINE_ON11 FINE_ON12 FINE_ON13 FINE_ON14 FINE_ON15 FINE_ON16 FINE_ON17 FINE_ON18 FINE_ON19 FINE_ON20 FINE_ON21 FINE_ON22 FINE_ON23 FINE_ON24 FINE_ON25 FINE_ON26 FINE_ON27 FINE_ON28 FINE_ON29 FINE_ON30 FINE_ON31 FINE_ON32 FINE_ON33 FINE_ON34 FINE_ON35

* coarse units
xc1 VIN VSS VOUT COARSE_ON1 power_coarse_slice
xc2 VIN VSS VOUT COARSE_ON2 power_coarse_slice
xc3 VIN VSS VOUT COARSE_ON3 power_coarse_slice
xc4 VIN VSS VOUT COARSE_ON4 power_coarse_slice
xc5 VIN VSS VOUT COARSE_ON5 power_coarse_slice
xc6 VIN VSS VOUT COARSE_ON6 power_coarse_slice
xc7 VIN VSS VOUT COARSE_ON7 power_coarse_slice
xc8 VIN VSS VOUT COARSE_ON8 power_coarse_slice

* fine units
xf0 VIN VSS VOUT FINE_ON0 power_fine_slice
xf1 VIN VSS VOUT FINE_ON1 power_fine_slice
xf2 VIN VSS VOUT FINE_ON2 power_fine_slice
xf3 VIN VSS VOUT FINE_ON3 power_fine_slice
xf4 VIN VSS VOUT FINE_ON4 power_fine_slice
xf5 VIN VSS VOUT FINE_ON5 power_fine_slice
xf6 VIN VSS VOUT FINE_ON6 power_fine_slice
xf7 VIN VSS VOUT FINE_ON7 power_fine_slice
xf8 VIN VSS VOUT FINE_ON8 power_fine_slice
xf9 VIN VSS VOUT FINE_ON9 power_fine_slice
xf10 VIN VSS VOUT FINE_ON10 power_fine_slice
xf11 VIN VSS VOUT FINE_ON11 power_fine_slice
xf12 VIN VSS VOUT FINE_ON12 power_fine_slice
xf13 VIN VSS VOUT FINE_ON13 power_fine_slice
xf14 VIN VSS VOUT FINE_ON14 power_fine_slice
xf15 VIN VSS VOUT FINE_ON15 power_fine_slice
xf16 VIN VSS VOUT FINE_ON16 power_fine_slice
xf17 VIN VSS VOUT FINE_ON17 power_fine_slice
xf18 VIN VSS VOUT FINE_ON18 power_fine_slice
xf19 VIN VSS VOUT FINE_ON19 power_fine_slice
xf20 VIN VSS VOUT FINE_ON20 power_fine_slice
xf21 VIN VSS VOUT FINE_ON21 power_fine_slice
xf22 VIN VSS VOUT FINE_ON22 power_fine_slice
xf23 VIN VSS VOUT FINE_ON23 power_fine_slice
xf24 VIN VSS VOUT FINE_ON24 power_fine_slice
xf25 VIN VSS VOUT FINE_ON25 power_fine_slice
xf26 VIN VSS VOUT FINE_ON26 power_fine_slice
xf27 VIN VSS VOUT FINE_ON27 power_fine_slice
xf28 VIN VSS VOUT FINE_ON28 power_fine_slice
xf29 VIN VSS VOUT FINE_ON29 power_fine_slice
xf30 VIN VSS VOUT FINE_ON30 power_fine_slice
xf31 VIN VSS VOUT FINE_ON31 power_fine_slice
xf32 VIN VSS VOUT FINE_ON32 power_fine_slice
xf33 VIN VSS VOUT FINE_ON33 power_fine_slice
xf34 VIN VSS VOUT FINE_ON34 power_fine_slice
xf35 VIN VSS VOUT FINE_ON35 power_fine_slice

* distribution
cvout VOUT VSS 150f  $ wire estimate, VOUT strap over the array
cvin VIN VSS 150f  $ wire estimate, VIN strap over the array
.ends power_stage
