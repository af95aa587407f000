* AlacrityRail regulator
.subckt alacrityrail VIN VSS VOUT VREF CLK_ALERT CLK_FINE PD TEST_EN
+ TEST_COARSE3 TEST_COARSE2 TEST_COARSE1 TEST_COARSE0 TEST_FINE5 TEST_FINE4 TEST_FINE3 TEST_FINE2 TEST_FINE1 TEST_FINE0
+ TEST_SELECT4 TEST_SELECT3 TEST_SELECT2 TEST_SELECT1 TEST_SELECT0 TEST_DECISION FROZEN

* clocks, gated by PD at the first stage
xclock VIN VSS PD CLK_ALERT CLK_FINE ACLK FCLK clock_input

* ladder: one decoupled tap a threshold, bleeder
xladder VIN VSS VREF VOUT LADDER_EN V_UP V_DN EMG_UP EMG_DN FINE_UP FINE_DN
+ STEP_LO1 STEP_LO2 STEP_LO3 STEP_LO4 STEP_LO5 STEP_LO6 STEP_LO7
+ STEP_HI1 STEP_HI2 STEP_HI3 STEP_HI4 STEP_HI5 STEP_HI6 STEP_HI7 ladder

* dead-zone alert: window pair, emergency pair chosen by EMG_DN / EMG_UP
xalert_dn VIN VSS V_DN VOUT EMG_DN VOUT ACLK SEL_EMG_DN DN_EN LADDER_EN DN_OUT comparator
xalert_up VIN VSS VOUT V_UP VOUT EMG_UP ACLK SEL_EMG_UP UP_EN LADDER_EN UP_OUT comparator

* step comparators, strobed by their control units; each reads its upper tap while its unit is on;
* enabled by the controller outside freeze; every comparator's bias is on while PD is low (LADDER_EN)
xstep1 VIN VSS STEP_LO1 VOUT STEP_HI1 VOUT STROBE1 STEP_UPPER1 STEP_EN LADDER_EN STEP_OUT1 STEP_DONE1 comparator_step
xstep2 VIN VSS STEP_LO2 VOUT STEP_HI2 VOUT STROBE2 STEP_UPPER2 STEP_EN LADDER_EN STEP_OUT2 STEP_DONE2 comparator_step
xstep3 VIN VSS STEP_LO3 VOUT STEP_HI3 VOUT STROBE3 STEP_UPPER3 STEP_EN LADDER_EN STEP_OUT3 STEP_DONE3 comparator_step
xstep4 VIN VSS STEP_LO4 VOUT STEP_HI4 VOUT STROBE4 STEP_UPPER4 STEP_EN LADDER_EN STEP_OUT4 STEP_DONE4 comparator_step
xstep5 VIN VSS STEP_LO5 VOUT STEP_HI5 VOUT STROBE5 STEP_UPPER5 STEP_EN LADDER_EN STEP_OUT5 STEP_DONE5 comparator_step
xstep6 VIN VSS STEP_LO6 VOUT STEP_HI6 VOUT STROBE6 STEP_UPPER6 STEP_EN LADDER_EN STEP_OUT6 STEP_DONE6 comparator_step
xstep7 VIN VSS STEP_LO7 VOUT STEP_HI7 VOUT STROBE7 STEP_UPPER7 STEP_EN LADDER_EN STEP_OUT7 STEP_DONE7 comparator_step

* fine comparator: VREF pair, pinned-threshold pairs chosen by the controller,
* clocked by the controller (CLK_ALERT / 2 or CLK_FINE)
xfine VIN VSS VOUT VREF FINE_DN FINE_UP FINE_CLK FINE_SEL_LOW FINE_SEL_HIGH FINE_EN LADDER_EN FINE_OUT comparator_fine

* switch array and output capacitor
xarray VIN VSS VOUT COARSE_ON1 COARSE_ON2 COARSE_ON3 COARSE_ON4 COARSE_ON5 COARSE_ON6 COARSE_ON7 COARSE_ON8
+ FINE_ON0 FINE_ON1 FINE_ON2 FINE_ON3 FINE_ON4 FINE_ON5 FINE_ON6 FINE_ON7 FINE_ON8 FINE_ON9 FINE_ON10 FINE_ON11
+ FINE_ON12 FINE_ON13 FINE_ON14 FINE_ON15 FINE_ON16 FINE_ON17 FINE_ON18 FINE_ON19 FINE_ON20 FINE_ON21 FINE_ON22 FINE_ON23
+ FINE_ON24 FINE_ON25 FINE_ON26 FINE_ON27 FINE_ON28 FINE_ON29 FINE_ON30 FINE_ON31 FINE_ON32 FINE_ON33 FINE_ON34 FINE_ON35
+ power_stage
xcap VOUT VSS output_cap

* estimated wire loads
cwire_vout VOUT VSS 100f  $ wire estimate, VOUT from array to comparators
cwire_strobe1 STROBE1 VSS 5f  $ wire estimate
cwire_strobe2 STROBE2 VSS 5f  $ wire estimate
cwire_strobe3 STROBE3 VSS 5f  $ wire estimate
cwire_strobe4 STROBE4 VSS 5f  $ wire estimate
cwire_strobe5 STROBE5 VSS 5f  $ wire estimate
cwire_strobe6 STROBE6 VSS 5f  $ wire estimate
cwire_strobe7 STROBE7 VSS 5f  $ wire estimate
cwire_fine_clk FINE_CLK VSS 5f  $ wire estimate

* ladder enable straight from PD, so that the string is biased at the
* operating point and starts at once when PD falls
xpdinvp LADDER_EN PD VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1
xpdinvn LADDER_EN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
cwire_ladder_en LADDER_EN VSS 20f  $ wire estimate

* asynchronous delays of the controller: kit delay cells on VIN, between the bridges
* launch, right and left bursts: about 0.4 ns
xlaunch_right_wait LAUNCH_RIGHT_W LAUNCH_RIGHT_A VIN VSS sg13g2_dlygate4sd3_1
xlaunch_right_drive LAUNCH_RIGHT_Y LAUNCH_RIGHT_W VIN VSS sg13g2_buf_1
xlaunch_left_wait LAUNCH_LEFT_W LAUNCH_LEFT_A VIN VSS sg13g2_dlygate4sd3_1
xlaunch_left_drive LAUNCH_LEFT_Y LAUNCH_LEFT_W VIN VSS sg13g2_buf_1
* Delay2, shared by the units
xdelay2_wait DELAY2_W DELAY2_A VIN VSS sg13g2_dlygate4sd3_1
xdelay2_drive DELAY2_Y DELAY2_W VIN VSS sg13g2_buf_1
* gap between removals, 11 cells (3.6 to 4.5 ns): a release's removals keep pace with the load's ramp
xgap1 GAP1 GAP_A VIN VSS sg13g2_dlygate4sd3_1
xgap2 GAP2 GAP1 VIN VSS sg13g2_dlygate4sd3_1
xgap3 GAP3 GAP2 VIN VSS sg13g2_dlygate4sd3_1
xgap4 GAP4 GAP3 VIN VSS sg13g2_dlygate4sd3_1
xgap5 GAP5 GAP4 VIN VSS sg13g2_dlygate4sd3_1
xgap6 GAP6 GAP5 VIN VSS sg13g2_dlygate4sd3_1
xgap7 GAP7 GAP6 VIN VSS sg13g2_dlygate4sd3_1
xgap8 GAP8 GAP7 VIN VSS sg13g2_dlygate4sd3_1
xgap9 GAP9 GAP8 VIN VSS sg13g2_dlygate4sd3_1
xgap10 GAP10 GAP9 VIN VSS sg13g2_dlygate4sd3_1
xgap11 GAP_Y GAP10 VIN VSS sg13g2_dlygate4sd3_1
* code clocks: each unit's DONE through an sg13g2_dlygate4sd1_1, about 120 ps, so that the code
* logic's data from OUT (75 ps ahead of DONE at fast_hot) settles before its flops are clocked
xdone1 DONE_CLOCK1 STEP_DONE1 VIN VSS sg13g2_dlygate4sd1_1
xdone2 DONE_CLOCK2 STEP_DONE2 VIN VSS sg13g2_dlygate4sd1_1
xdone3 DONE_CLOCK3 STEP_DONE3 VIN VSS sg13g2_dlygate4sd1_1
xdone4 DONE_CLOCK4 STEP_DONE4 VIN VSS sg13g2_dlygate4sd1_1
xdone5 DONE_CLOCK5 STEP_DONE5 VIN VSS sg13g2_dlygate4sd1_1
xdone6 DONE_CLOCK6 STEP_DONE6 VIN VSS sg13g2_dlygate4sd1_1
xdone7 DONE_CLOCK7 STEP_DONE7 VIN VSS sg13g2_dlygate4sd1_1
* strobe driver, shared by the step comparators
xstrobe_drive STROBE_Y STROBE_A VIN VSS sg13g2_buf_1
cwire_launch_right LAUNCH_RIGHT_Y VSS 2f  $ wire estimate
cwire_launch_left LAUNCH_LEFT_Y VSS 2f  $ wire estimate
cwire_delay2 DELAY2_Y VSS 2f  $ wire estimate
cwire_gap GAP_Y VSS 2f  $ wire estimate
cwire_strobe STROBE_Y VSS 2f  $ wire estimate
cwire_done_clock1 DONE_CLOCK1 VSS 2f  $ wire estimate
cwire_done_clock2 DONE_CLOCK2 VSS 2f  $ wire estimate
cwire_done_clock3 DONE_CLOCK3 VSS 2f  $ wire estimate
cwire_done_clock4 DONE_CLOCK4 VSS 2f  $ wire estimate
cwire_done_clock5 DONE_CLOCK5 VSS 2f  $ wire estimate
cwire_done_clock6 DONE_CLOCK6 VSS 2f  $ wire estimate
cwire_done_clock7 DONE_CLOCK7 VSS 2f  $ wire estimate

* controller: bridges and the cosimulated logic, highest bit first
ato_logic [
+ PD ACLK FCLK DN_OUT UP_OUT FINE_OUT STEP_OUT7 STEP_OUT6 STEP_OUT5 STEP_OUT4
+ STEP_OUT3 STEP_OUT2 STEP_OUT1 STEP_DONE7 STEP_DONE6 STEP_DONE5 STEP_DONE4 STEP_DONE3 STEP_DONE2 STEP_DONE1
+ TEST_EN TEST_COARSE3 TEST_COARSE2 TEST_COARSE1 TEST_COARSE0 TEST_FINE5 TEST_FINE4 TEST_FINE3 TEST_FINE2 TEST_FINE1
+ TEST_FINE0 TEST_SELECT4 TEST_SELECT3 TEST_SELECT2 TEST_SELECT1 TEST_SELECT0
+ LAUNCH_RIGHT_Y LAUNCH_LEFT_Y DELAY2_Y GAP_Y STROBE_Y
+ DONE_CLOCK7 DONE_CLOCK6 DONE_CLOCK5 DONE_CLOCK4 DONE_CLOCK3 DONE_CLOCK2 DONE_CLOCK1
+ ] [
+ d_PD d_ACLK d_FCLK d_DN_OUT d_UP_OUT d_FINE_OUT d_STEP_OUT7 d_STEP_OUT6 d_STEP_OUT5 d_STEP_OUT4
+ d_STEP_OUT3 d_STEP_OUT2 d_STEP_OUT1 d_STEP_DONE7 d_STEP_DONE6 d_STEP_DONE5 d_STEP_DONE4 d_STEP_DONE3 d_STEP_DONE2 d_STEP_DONE1
+ d_TEST_EN d_TEST_COARSE3 d_TEST_COARSE2 d_TEST_COARSE1 d_TEST_COARSE0 d_TEST_FINE5 d_TEST_FINE4 d_TEST_FINE3 d_TEST_FINE2 d_TEST_FINE1
+ d_TEST_FINE0 d_TEST_SELECT4 d_TEST_SELECT3 d_TEST_SELECT2 d_TEST_SELECT1 d_TEST_SELECT0
+ d_LAUNCH_RIGHT_Y d_LAUNCH_LEFT_Y d_DELAY2_Y d_GAP_Y d_STROBE_Y
+ d_DONE_CLOCK7 d_DONE_CLOCK6 d_DONE_CLOCK5 d_DONE_CLOCK4 d_DONE_CLOCK3 d_DONE_CLOCK2 d_DONE_CLOCK1
+ ] alacrityrail_adc
actrl [
+ d_PD d_ACLK d_FCLK d_DN_OUT d_UP_OUT d_FINE_OUT d_STEP_OUT7 d_STEP_OUT6 d_STEP_OUT5 d_STEP_OUT4
+ d_STEP_OUT3 d_STEP_OUT2 d_STEP_OUT1 d_STEP_DONE7 d_STEP_DONE6 d_STEP_DONE5 d_STEP_DONE4 d_STEP_DONE3 d_STEP_DONE2 d_STEP_DONE1
+ d_TEST_EN d_TEST_COARSE3 d_TEST_COARSE2 d_TEST_COARSE1 d_TEST_COARSE0 d_TEST_FINE5 d_TEST_FINE4 d_TEST_FINE3 d_TEST_FINE2 d_TEST_FINE1
+ d_TEST_FINE0 d_TEST_SELECT4 d_TEST_SELECT3 d_TEST_SELECT2 d_TEST_SELECT1 d_TEST_SELECT0
+ d_LAUNCH_RIGHT_Y d_LAUNCH_LEFT_Y d_DELAY2_Y d_GAP_Y d_STROBE_Y
+ d_DONE_CLOCK7 d_DONE_CLOCK6 d_DONE_CLOCK5 d_DONE_CLOCK4 d_DONE_CLOCK3 d_DONE_CLOCK2 d_DONE_CLOCK1
+ ] [
+ d_COARSE_ON8 d_COARSE_ON7 d_COARSE_ON6 d_COARSE_ON5 d_COARSE_ON4 d_COARSE_ON3 d_COARSE_ON2 d_COARSE_ON1 d_FINE_ON35 d_FINE_ON34
+ d_FINE_ON33 d_FINE_ON32 d_FINE_ON31 d_FINE_ON30 d_FINE_ON29 d_FINE_ON28 d_FINE_ON27 d_FINE_ON26 d_FINE_ON25 d_FINE_ON24
+ d_FINE_ON23 d_FINE_ON22 d_FINE_ON21 d_FINE_ON20 d_FINE_ON19 d_FINE_ON18 d_FINE_ON17 d_FINE_ON16 d_FINE_ON15 d_FINE_ON14
+ d_FINE_ON13 d_FINE_ON12 d_FINE_ON11 d_FINE_ON10 d_FINE_ON9 d_FINE_ON8 d_FINE_ON7 d_FINE_ON6 d_FINE_ON5 d_FINE_ON4
+ d_FINE_ON3 d_FINE_ON2 d_FINE_ON1 d_FINE_ON0 d_STEP_EN d_STEP_UPPER7 d_STEP_UPPER6 d_STEP_UPPER5 d_STEP_UPPER4 d_STEP_UPPER3 d_STEP_UPPER2 d_STEP_UPPER1 d_SEL_EMG_UP d_SEL_EMG_DN d_FINE_SEL_LOW d_FINE_SEL_HIGH d_DN_EN d_UP_EN
+ d_FINE_EN d_FINE_CLK d_STROBE7 d_STROBE6 d_STROBE5 d_STROBE4 d_STROBE3 d_STROBE2 d_STROBE1 d_FROZEN d_TEST_DECISION
+ d_LAUNCH_RIGHT_A d_LAUNCH_LEFT_A d_DELAY2_A d_GAP_A d_STROBE_A
+ ] alacrityrail_controller
afrom_logic [
+ d_COARSE_ON8 d_COARSE_ON7 d_COARSE_ON6 d_COARSE_ON5 d_COARSE_ON4 d_COARSE_ON3 d_COARSE_ON2 d_COARSE_ON1 d_FINE_ON35 d_FINE_ON34
+ d_FINE_ON33 d_FINE_ON32 d_FINE_ON31 d_FINE_ON30 d_FINE_ON29 d_FINE_ON28 d_FINE_ON27 d_FINE_ON26 d_FINE_ON25 d_FINE_ON24
+ d_FINE_ON23 d_FINE_ON22 d_FINE_ON21 d_FINE_ON20 d_FINE_ON19 d_FINE_ON18 d_FINE_ON17 d_FINE_ON16 d_FINE_ON15 d_FINE_ON14
+ d_FINE_ON13 d_FINE_ON12 d_FINE_ON11 d_FINE_ON10 d_FINE_ON9 d_FINE_ON8 d_FINE_ON7 d_FINE_ON6 d_FINE_ON5 d_FINE_ON4
+ d_FINE_ON3 d_FINE_ON2 d_FINE_ON1 d_FINE_ON0 d_STEP_EN d_STEP_UPPER7 d_STEP_UPPER6 d_STEP_UPPER5 d_STEP_UPPER4 d_STEP_UPPER3 d_STEP_UPPER2 d_STEP_UPPER1 d_SEL_EMG_UP d_SEL_EMG_DN d_FINE_SEL_LOW d_FINE_SEL_HIGH d_DN_EN d_UP_EN
+ d_FINE_EN d_FINE_CLK d_STROBE7 d_STROBE6 d_STROBE5 d_STROBE4 d_STROBE3 d_STROBE2 d_STROBE1 d_FROZEN d_TEST_DECISION
+ d_LAUNCH_RIGHT_A d_LAUNCH_LEFT_A d_DELAY2_A d_GAP_A d_STROBE_A
+ ] [
+ COARSE_ON8 COARSE_ON7 COARSE_ON6 COARSE_ON5 COARSE_ON4 COARSE_ON3 COARSE_ON2 COARSE_ON1 FINE_ON35 FINE_ON34
+ FINE_ON33 FINE_ON32 FINE_ON31 FINE_ON30 FINE_ON29 FINE_ON28 FINE_ON27 FINE_ON26 FINE_ON25 FINE_ON24
+ FINE_ON23 FINE_ON22 FINE_ON21 FINE_ON20 FINE_ON19 FINE_ON18 FINE_ON17 FINE_ON16 FINE_ON15 FINE_ON14
+ FINE_ON13 FINE_ON12 FINE_ON11 FINE_ON10 FINE_ON9 FINE_ON8 FINE_ON7 FINE_ON6 FINE_ON5 FINE_ON4
+ FINE_ON3 FINE_ON2 FINE_ON1 FINE_ON0 STEP_EN STEP_UPPER7 STEP_UPPER6 STEP_UPPER5 STEP_UPPER4 STEP_UPPER3 STEP_UPPER2 STEP_UPPER1 SEL_EMG_UP SEL_EMG_DN FINE_SEL_LOW FINE_SEL_HIGH DN_EN UP_EN
+ FINE_EN FINE_CLK STROBE7 STROBE6 STROBE5 STROBE4 STROBE3 STROBE2 STROBE1 FROZEN TEST_DECISION
+ LAUNCH_RIGHT_A LAUNCH_LEFT_A DELAY2_A GAP_A STROBE_A
+ ] alacrityrail_dac

* input threshold at mid-supply; 10 ps bridges stand for the input buffers
.model alacrityrail_adc adc_bridge in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=10p fall_delay=10p
* output edges of an sg13g2 buffer into a gate line
.model alacrityrail_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p input_load=1f
* the logic's asynchronous delays are the kit cells above; 10 ps stands for its output buffer
.model alacrityrail_controller d_cosim simulation="$ROOT/build/cosim/controller.so" delay=10p
.ends alacrityrail
