* reference ladder of AlacrityRail

* one 10 mV segment: 869 ohm at 11.5 uA, rppd 260 ohm/sq (kit res_typ), w 1 um for matching
.subckt ladder_seg a b bn
xr a b bn rppd w=1u l=3.11u
.ends ladder_seg

* four segments in series, same unit so top and bottom track the taps
.subckt ladder_seg4 a b bn
x1 a n1 bn ladder_seg
x2 n1 n2 bn ladder_seg
x3 n2 n3 bn ladder_seg
x4 n3 b bn ladder_seg
.ends ladder_seg4

* static inverter for select complements; minimum size, it only drives two gates
.subckt ladder_inv VIN VSS a y
xp y a VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xn y a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends ladder_inv

* 2:1 transmission-gate selector, y = a1 when s = 1
* 4 um each: about 1 kohm at 0.8 V (PMOS carries it)
.subckt ladder_mux2 VIN VSS s a0 a1 y
xi VIN VSS s sb ladder_inv
xn0 a0 sb y VSS sg13_lv_nmos w=4u l=0.13u ng=2
xp0 a0 s y VIN sg13_lv_pmos w=4u l=0.13u ng=2
xn1 a1 s y VSS sg13_lv_nmos w=4u l=0.13u ng=2
xp1 a1 sb y VIN sg13_lv_pmos w=4u l=0.13u ng=2
.ends ladder_mux2

* alert tap selector with its own decoupler
* 300 um2 = 2 pF on the comparator side: the alert input pair (40 fF) kicked 15 fF by 0.3 V in the
* first top-level run; 2 pF holds the kick near 5 mV and refills from the string in about 16 ns
.subckt ladder_alert_mux VIN VSS s a0 a1 y
xm VIN VSS s a0 a1 y ladder_mux2
xcy VSS y VSS VSS sg13_lv_pmos w=30u l=10u ng=3
.ends ladder_alert_mux

* step tap selector: 45 um2 = 0.3 pF holds the small step pair's kick near 5 mV,
* and shares only 2 % of a tap change with the 13 pF tap decouplers when DIR flips
.subckt ladder_step_mux VIN VSS s a0 a1 y
xm VIN VSS s a0 a1 y ladder_mux2
xcy VSS y VSS VSS sg13_lv_pmos w=9u l=5u ng=1
.ends ladder_step_mux

* tap decoupling: lv PMOS in accumulation (well and diffusions at VSS), 6.5 to 8.7 fF/um2 at 0.7 to 0.9 V,
* 0.06 pA/um2 gate leakage (lv NMOS in inversion leaks 24 pA/um2, 170 pA/um2 hot: too much for the string);
* 2000 um2 = 13 pF: a 10 fF comparator input kicked by the full VIN swing moves the tap by 0.9 mV
.subckt ladder_decap t VSS
xc VSS t VSS VSS sg13_lv_pmos w=200u l=10u ng=20
.ends ladder_decap

.subckt ladder VIN VSS VREF VOUT EN DIR EMG_UP EMG_DN V_UP V_DN STEP_REF1 STEP_REF2 STEP_REF3 STEP_REF4 STEP_REF5 STEP_REF6 STEP_REF7

* enable
xien VIN VSS EN enb ladder_inv
* 10 um: 185 ohm on (tables/pmos_switch_typical.csv, 0.55 um gives 3.4 kohm), 0.5 % of the upper half
xpen VIN enb top VIN sg13_lv_pmos w=10u l=0.13u ng=2
* 4 um: about 100 ohm on, 0.15 % of the lower half
xnen bot EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* upper half: 40 segments, 0.4 V at 11.5 uA typical; taps scale with VIN - VREF
xtop1 top u1 VSS ladder_seg4
xtop2 u1 u2 VSS ladder_seg4
xtop3 u2 u3 VSS ladder_seg4
xtop4 u3 u4 VSS ladder_seg4
xtop5 u4 u5 VSS ladder_seg4
xtop6 u5 u6 VSS ladder_seg4
xtop7 u6 tp120 VSS ladder_seg4
xsp12 tp120 tp110 VSS ladder_seg
xsp11 tp110 tp100 VSS ladder_seg
xsp10 tp100 tp90 VSS ladder_seg
xsp9 tp90 tp80 VSS ladder_seg
xsp8 tp80 tp70 VSS ladder_seg
xsp7 tp70 tp60 VSS ladder_seg
xsp6 tp60 tp50 VSS ladder_seg
xsp5 tp50 tp40 VSS ladder_seg
xsp4 tp40 tp30 VSS ladder_seg
xsp3 tp30 tp20 VSS ladder_seg
xsp2 tp20 tp10 VSS ladder_seg
xsp1 tp10 VREF VSS ladder_seg

* lower half: 80 segments, 0.8 V at 11.5 uA typical, balances the upper half at typical
xsn1 VREF tn10 VSS ladder_seg
xsn2 tn10 tn20 VSS ladder_seg
xsn3 tn20 tn30 VSS ladder_seg
xsn4 tn30 tn40 VSS ladder_seg
xsn5 tn40 tn50 VSS ladder_seg
xsn6 tn50 tn60 VSS ladder_seg
xsn7 tn60 tn70 VSS ladder_seg
xsn8 tn70 tn80 VSS ladder_seg
xsn9 tn80 tn90 VSS ladder_seg
xsn10 tn90 tn100 VSS ladder_seg
xsn11 tn100 tn110 VSS ladder_seg
xsn12 tn110 tn120 VSS ladder_seg
xbot1 tn120 d1 VSS ladder_seg4
xbot2 d1 d2 VSS ladder_seg4
xbot3 d2 d3 VSS ladder_seg4
xbot4 d3 d4 VSS ladder_seg4
xbot5 d4 d5 VSS ladder_seg4
xbot6 d5 d6 VSS ladder_seg4
xbot7 d6 d7 VSS ladder_seg4
xbot8 d7 d8 VSS ladder_seg4
xbot9 d8 d9 VSS ladder_seg4
xbot10 d9 d10 VSS ladder_seg4
xbot11 d10 d11 VSS ladder_seg4
xbot12 d11 d12 VSS ladder_seg4
xbot13 d12 d13 VSS ladder_seg4
xbot14 d13 d14 VSS ladder_seg4
xbot15 d14 d15 VSS ladder_seg4
xbot16 d15 d16 VSS ladder_seg4
xbot17 d16 bot VSS ladder_seg4

* VREF decoupling: the fine comparator's low-offset pair kicked VREF by 200 mV with the string alone;
* 26 pF holds it near 2 mV and settles through the 1 kohm reference source in 26 ns, inside the 40 ns fine period
xdcref1 VREF VSS ladder_decap
xdcref2 VREF VSS ladder_decap

* alert taps: +-20 mV, +-100 mV in emergency
* decoupled after the selector, so these taps start up with the string alone
xselup VIN VSS EMG_UP tp20 tp100 V_UP ladder_alert_mux
xseldn VIN VSS EMG_DN tn20 tn100 V_DN ladder_alert_mux
* wire estimate: 100 um of M2 to each alert comparator
cwup V_UP VSS 15f
cwdn V_DN VSS 15f

* ---- step taps, from the loop model (lower -50 mV and upper +60 mV for unit 1, 10 mV further out each unit) ----
* xstepK: DIR = 1 selects the lower tap (a0 = upper, a1 = lower)
xstep1 VIN VSS DIR tp60 tn50 STEP_REF1 ladder_step_mux
xstep2 VIN VSS DIR tp70 tn60 STEP_REF2 ladder_step_mux
xstep3 VIN VSS DIR tp80 tn70 STEP_REF3 ladder_step_mux
xstep4 VIN VSS DIR tp90 tn80 STEP_REF4 ladder_step_mux
xstep5 VIN VSS DIR tp100 tn90 STEP_REF5 ladder_step_mux
xstep6 VIN VSS DIR tp110 tn100 STEP_REF6 ladder_step_mux
xstep7 VIN VSS DIR tp120 tn110 STEP_REF7 ladder_step_mux
* one decoupler on every step tap, so a DIR change shares 2 % of the tap step
xdcp60 tp60 VSS ladder_decap
xdcp70 tp70 VSS ladder_decap
xdcp80 tp80 VSS ladder_decap
xdcp90 tp90 VSS ladder_decap
xdcp100 tp100 VSS ladder_decap
xdcp110 tp110 VSS ladder_decap
xdcp120 tp120 VSS ladder_decap
xdcn50 tn50 VSS ladder_decap
xdcn60 tn60 VSS ladder_decap
xdcn70 tn70 VSS ladder_decap
xdcn80 tn80 VSS ladder_decap
xdcn90 tn90 VSS ladder_decap
xdcn100 tn100 VSS ladder_decap
xdcn110 tn110 VSS ladder_decap
* ---- end of step taps ----

* wire estimate: 100 um of M2 to each step comparator
cws1 STEP_REF1 VSS 15f
cws2 STEP_REF2 VSS 15f
cws3 STEP_REF3 VSS 15f
cws4 STEP_REF4 VSS 15f
cws5 STEP_REF5 VSS 15f
cws6 STEP_REF6 VSS 15f
cws7 STEP_REF7 VSS 15f

* bleeder: 80 kohm, 10 uA at VOUT = 0.8 V, above the PMOS array's off-leakage hot
xrbl VOUT bl VSS rppd w=0.5u l=157u
* 1 um: about 400 ohm on, 0.5 % of the bleeder
xnbl bl EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends ladder
