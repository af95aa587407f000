* reference ladder of AlacrityRail

.subckt ladder VIN VSS VREF VOUT EN V_UP V_DN EMG_UP EMG_DN FINE_UP FINE_DN STEP_LO1 STEP_LO2 STEP_LO3
+ STEP_LO4 STEP_LO5 STEP_LO6 STEP_LO7 STEP_HI1 STEP_HI2 STEP_HI3 STEP_HI4 STEP_HI5 STEP_HI6 STEP_HI7

* enable
* minimum inverter: drives one 4 um gate
xpi enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xni enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* 4 um: about 450 ohm, 6.0 mV of the upper half; lifts the top end and its caps in about 1 ns
xpen top enb VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1
* 4 um: about 120 ohm, 1.6 mV of the lower half; pulls the bottom end down in under 1 ns
xnen bot EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* upper string
* 11.1 uA at typical, 1.3 % under the lower string; VREF's net current is 1.6 uA at either VIN end and
* 2.0 uA at the corner crossings (bcs resistors at 1.14 V), which set the string's current;
* the taps scale with VIN - VREF (+-15 % over 1.14 to 1.26 V); rppd w = 1 um throughout for matching
* (0.01 um width sigma is 1 %); l from 70 ohm of ends + 257 ohm/um
* 12 mV, 1080 ohm
xru1 FINE_UP VREF VSS rppd w=1u l=3.93u
* 6 mV, 540 ohm
xru2 V_UP FINE_UP VSS rppd w=1u l=1.83u
* 42 mV, 3781 ohm
xru3 STEP_HI1 V_UP VSS rppd w=1u l=14.44u
* 10 mV, 900 ohm
xru4 STEP_HI2 STEP_HI1 VSS rppd w=1u l=3.23u
* 10 mV, 900 ohm
xru5 STEP_HI3 STEP_HI2 VSS rppd w=1u l=3.23u
* 10 mV, 900 ohm
xru6 STEP_HI4 STEP_HI3 VSS rppd w=1u l=3.23u
* 10 mV, 900 ohm
xru7 STEP_HI5 STEP_HI4 VSS rppd w=1u l=3.23u
* 10 mV, 900 ohm
xru8 STEP_HI6 STEP_HI5 VSS rppd w=1u l=3.23u
* 10 mV, 900 ohm
xru9 STEP_HI7 STEP_HI6 VSS rppd w=1u l=3.23u
* 80 mV, 7204 ohm
xru10 EMG_UP STEP_HI7 VSS rppd w=1u l=27.76u
* 194 mV to the enable, sets the upper current, 17474 ohm
xru11 top EMG_UP VSS rppd w=1u l=67.72u

* lower string
* 11.25 uA at typical: taps are ratios of VREF; EMG_DN's Thevenin resistance (0.15 V / I) wants more
* current, VREF's net current at the VIN ends (0.15 x I) less
* 12 mV, 1067 ohm
xrd1 VREF FINE_DN VSS rppd w=1u l=3.88u
* 6 mV, 535 ohm
xrd2 FINE_DN V_DN VSS rppd w=1u l=1.81u
* 32 mV, 2848 ohm
xrd3 V_DN STEP_LO1 VSS rppd w=1u l=10.81u
* 10 mV, 890 ohm
xrd4 STEP_LO1 STEP_LO2 VSS rppd w=1u l=3.19u
* 10 mV, 890 ohm
xrd5 STEP_LO2 STEP_LO3 VSS rppd w=1u l=3.19u
* 10 mV, 890 ohm
xrd6 STEP_LO3 STEP_LO4 VSS rppd w=1u l=3.19u
* 10 mV, 890 ohm
xrd7 STEP_LO4 STEP_LO5 VSS rppd w=1u l=3.19u
* 10 mV, 890 ohm
xrd8 STEP_LO5 STEP_LO6 VSS rppd w=1u l=3.19u
* 10 mV, 890 ohm
xrd9 STEP_LO6 STEP_LO7 VSS rppd w=1u l=3.19u
* 90 mV, 8004 ohm
xrd10 STEP_LO7 EMG_DN VSS rppd w=1u l=30.87u
* 598 mV to the enable, sets the lower current, 53225 ohm
xrd11 EMG_DN bot VSS rppd w=1u l=206.83u

* VREF decoupling
* 20 pF in three tiles under the 75 um limit: holds the fine comparator's kick
xcr1 VREF VSS cap_cmim w=66.6u l=66.6u
xcr2 VREF VSS cap_cmim w=66.6u l=66.6u
xcr3 VREF VSS cap_cmim w=66.6u l=66.6u

* tap decoupling, compensated divider
* each tap's cap splits between VSS and its half's switched end (top or bot) in the ratio of its resistors,
* so the taps jump to their values when the ends switch (a plain 1 pF to VSS took about 200 ns to settle);
* at least 1 pF of cap_cmim a tap, more where the end-side tile would fall under the 7 um minimum;
* the comparator input (10 fF) and the wire (10 fF) are counted on the VSS side
* FINE_UP: +12 mV, 2.50 pF with its loads, 3.0 % on the top end
xct_fine_up FINE_UP top cap_cmim w=7.07u l=7.07u
xcs_fine_up FINE_UP VSS cap_cmim w=39.98u l=39.98u
* V_UP: +18 mV, 1.70 pF with its loads, 4.6 % on the top end
xct_v_up V_UP top cap_cmim w=7.14u l=7.14u
xcs_v_up V_UP VSS cap_cmim w=32.63u l=32.63u
* STEP_HI1: +60 mV, 1.03 pF with its loads, 15.2 % on the top end
xct_step_hi1 STEP_HI1 top cap_cmim w=10.17u l=10.17u
xcs_step_hi1 STEP_HI1 VSS cap_cmim w=23.8u l=23.8u
* STEP_HI2: +70 mV, 1.03 pF with its loads, 17.8 % on the top end
xct_step_hi2 STEP_HI2 top cap_cmim w=10.99u l=10.99u
xcs_step_hi2 STEP_HI2 VSS cap_cmim w=23.43u l=23.43u
* STEP_HI3: +80 mV, 1.03 pF with its loads, 20.3 % on the top end
xct_step_hi3 STEP_HI3 top cap_cmim w=11.75u l=11.75u
xcs_step_hi3 STEP_HI3 VSS cap_cmim w=23.05u l=23.05u
* STEP_HI4: +90 mV, 1.03 pF with its loads, 22.8 % on the top end
xct_step_hi4 STEP_HI4 top cap_cmim w=12.47u l=12.47u
xcs_step_hi4 STEP_HI4 VSS cap_cmim w=22.67u l=22.67u
* STEP_HI5: +100 mV, 1.03 pF with its loads, 25.4 % on the top end
xct_step_hi5 STEP_HI5 top cap_cmim w=13.15u l=13.15u
xcs_step_hi5 STEP_HI5 VSS cap_cmim w=22.29u l=22.29u
* STEP_HI6: +110 mV, 1.03 pF with its loads, 27.9 % on the top end
xct_step_hi6 STEP_HI6 top cap_cmim w=13.79u l=13.79u
xcs_step_hi6 STEP_HI6 VSS cap_cmim w=21.89u l=21.89u
* STEP_HI7: +120 mV, 1.03 pF with its loads, 30.5 % on the top end
xct_step_hi7 STEP_HI7 top cap_cmim w=14.41u l=14.41u
xcs_step_hi7 STEP_HI7 VSS cap_cmim w=21.49u l=21.49u
* EMG_UP: +200 mV, 1.03 pF with its loads, 50.8 % on the top end
xct_emg_up EMG_UP top cap_cmim w=18.62u l=18.62u
xcs_emg_up EMG_UP VSS cap_cmim w=17.97u l=17.97u
* FINE_DN: -12 mV, 5.00 pF with its loads, 1.5 % on the bottom end
xcb_fine_dn FINE_DN bot cap_cmim w=7.03u l=7.03u
xcs_fine_dn FINE_DN VSS cap_cmim w=57.13u l=57.13u
* V_DN: -18 mV, 3.35 pF with its loads, 2.3 % on the bottom end
xcb_v_dn V_DN bot cap_cmim w=7.05u l=7.05u
xcs_v_dn V_DN VSS cap_cmim w=46.53u l=46.53u
* STEP_LO1: -50 mV, 1.20 pF with its loads, 6.3 % on the bottom end
xcb_step_lo1 STEP_LO1 bot cap_cmim w=7.03u l=7.03u
xcs_step_lo1 STEP_LO1 VSS cap_cmim w=27.09u l=27.09u
* STEP_LO2: -60 mV, 1.03 pF with its loads, 7.5 % on the bottom end
xcb_step_lo2 STEP_LO2 bot cap_cmim w=7.13u l=7.13u
xcs_step_lo2 STEP_LO2 VSS cap_cmim w=24.88u l=24.88u
* STEP_LO3: -70 mV, 1.03 pF with its loads, 8.8 % on the bottom end
xcb_step_lo3 STEP_LO3 bot cap_cmim w=7.71u l=7.71u
xcs_step_lo3 STEP_LO3 VSS cap_cmim w=24.71u l=24.71u
* STEP_LO4: -80 mV, 1.03 pF with its loads, 10.0 % on the bottom end
xcb_step_lo4 STEP_LO4 bot cap_cmim w=8.24u l=8.24u
xcs_step_lo4 STEP_LO4 VSS cap_cmim w=24.53u l=24.53u
* STEP_LO5: -90 mV, 1.03 pF with its loads, 11.3 % on the bottom end
xcb_step_lo5 STEP_LO5 bot cap_cmim w=8.75u l=8.75u
xcs_step_lo5 STEP_LO5 VSS cap_cmim w=24.36u l=24.36u
* STEP_LO6: -100 mV, 1.03 pF with its loads, 12.5 % on the bottom end
xcb_step_lo6 STEP_LO6 bot cap_cmim w=9.22u l=9.22u
xcs_step_lo6 STEP_LO6 VSS cap_cmim w=24.18u l=24.18u
* STEP_LO7: -110 mV, 1.03 pF with its loads, 13.8 % on the bottom end
xcb_step_lo7 STEP_LO7 bot cap_cmim w=9.67u l=9.67u
xcs_step_lo7 STEP_LO7 VSS cap_cmim w=24.0u l=24.0u
* EMG_DN: -200 mV, 1.20 pF with its loads, 25.1 % on the bottom end
* (1.2 pF against 13.3 kohm: a kick decays to 74 % of Q / 1 pF in 2 ns, at the 10 kohm, 1 pF design point to 82 %)
xcb_emg_dn EMG_DN bot cap_cmim w=14.1u l=14.1u
xcs_emg_dn EMG_DN VSS cap_cmim w=24.16u l=24.16u

* wire estimate: 100 um of M2 to each comparator input
cw_fine_up FINE_UP VSS 10f
cw_v_up V_UP VSS 10f
cw_step_hi1 STEP_HI1 VSS 10f
cw_step_hi2 STEP_HI2 VSS 10f
cw_step_hi3 STEP_HI3 VSS 10f
cw_step_hi4 STEP_HI4 VSS 10f
cw_step_hi5 STEP_HI5 VSS 10f
cw_step_hi6 STEP_HI6 VSS 10f
cw_step_hi7 STEP_HI7 VSS 10f
cw_emg_up EMG_UP VSS 10f
cw_fine_dn FINE_DN VSS 10f
cw_v_dn V_DN VSS 10f
cw_step_lo1 STEP_LO1 VSS 10f
cw_step_lo2 STEP_LO2 VSS 10f
cw_step_lo3 STEP_LO3 VSS 10f
cw_step_lo4 STEP_LO4 VSS 10f
cw_step_lo5 STEP_LO5 VSS 10f
cw_step_lo6 STEP_LO6 VSS 10f
cw_step_lo7 STEP_LO7 VSS 10f
cw_emg_dn EMG_DN VSS 10f

* bleeder
* 80 kohm: 10 uA at VOUT = 0.8 V, above the PMOS array's off-leakage hot
xrbl VOUT bl VSS rppd w=0.5u l=157u
* 1 um: about 400 ohm on, 0.5 % of the bleeder
xnbl bl EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ladder
