* comparator block bench
.param od=5m
.param vdn={vref-18m} vedn={vref-200m} vup={vref+18m} veup={vref+200m}
.param vlo={vref-50m} vhi={vref+60m}
.param rtap=10k
.option method=gear reltol=1e-4
* supplies, 1 ohm and 1 nF
Vsup vsup 0 {vdd}
Rsdn vsup vddn 1
Cddn vddn 0 1n
Vamdn vddn vindn 0
Rsup vsup vdup 1
Cdup vdup 0 1n
Vamup vdup vinup 0
Rsst vsup vdst 1
Cdst vdst 0 1n
Vamst vdst vinst 0
* clocks, 50 ohm, 50 ps edges
Vckdn nckdn 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Rckdn nckdn ckdn 50
Vckup nckup 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Rckup nckup ckup 50
* step strobe, high until DONE as the controller's; none from 14.3 to 24.3 ns for the static current
Vgo ngo 0 PULSE(0 {vdd} 1n 30p 30p 100p 2n)
Bgo ngog 0 V = v(ngo)*(1 - u(v(nen) - 0.5*{vdd})*u(24.3n - time)*u(time - 14.3n))
Rgo ngog go 50
Vto nton 0 PULSE(0 {vdd} 1.6n 30p 30p 100p 2n)
Bto nto 0 V = v(nton)*u(0.5*{vdd} - v(nen))
Rto nto tod 50
* DONE delay, four inverters
XMb1 db1 donest vsup vsup sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, DONE to strobe fall about 150 ps
XMb2 db1 donest 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, the controller's gate load on DONE
XMb3 db2 db1 vsup vsup sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as XMb1, XMb2
XMb4 db2 db1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as XMb1, XMb2
XMb5 db3 db2 vsup vsup sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as XMb1, XMb2
XMb6 db3 db2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as XMb1, XMb2
XMb7 db4 db3 vsup vsup sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as XMb1, XMb2
XMb8 db4 db3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as XMb1, XMb2
* strobe latch, cleared by DONE late or by the EN-low timeout
XMs1 stb db4 sm1 vsup sg13_lv_pmos w=2u l=0.13u ng=1  $ series triple, strobe edge about 50 ps
XMs2 sm1 tod sm2 vsup sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMs1
XMs3 sm2 stbn vsup vsup sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMs1
XMs4 stb db4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMs1
XMs5 stb tod 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMs1
XMs6 stb stbn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMs1
XMs7 stbn go sn1 vsup sg13_lv_pmos w=0.6u l=0.13u ng=1  $ small, drives one gate pair
XMs8 sn1 stb vsup vsup sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMs7
XMs9 stbn go 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMs7
XMs10 stbn stb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMs7
Rckst stb ckst 50
.ic v(stb)=0
* enable and pair select
Ven nen 0 PWL(0 0 8.3n 0 8.4n {vdd} 62.3n {vdd} 62.4n 0)
Ren nen en 1k
Vsel nsel 0 PWL(0 0 48.3n 0 48.4n {vdd})
Rsel nsel selb 1k
* VOUT sides, alternating overdrive
Valt nalt 0 PULSE({od} {-od} 1.6n 50p 50p 1.95n 4n)
Vlvdn nvdn nalt PWL(0 {vdn} 47.6n {vdn} 47.7n {vedn})
Rvdn nvdn voutdn 1
Cvdn voutdn 0 200p
Vlvup nvup nalt PWL(0 {vup} 47.6n {vup} 47.7n {veup})
Rvup nvup voutup 1
Cvup voutup 0 200p
Vlvst nvst nalt PWL(0 {vlo} 47.6n {vlo} 47.7n {vhi})
Rvst nvst voutst 1
Cvst voutst 0 200p
* taps, 10 kohm and 1 pF
Vtdn ntdn 0 {vdn}
Rtdn ntdn tdn {rtap}
Xctdn tdn 0 cap_cmim w=25.8u l=25.8u
Vtedn ntedn 0 {vedn}
Rtedn ntedn tedn {rtap}
Xctedn tedn 0 cap_cmim w=25.8u l=25.8u
Vtup ntup 0 {vup}
Rtup ntup tup {rtap}
Xctup tup 0 cap_cmim w=25.8u l=25.8u
Vteup nteup 0 {veup}
Rteup nteup teup {rtap}
Xcteup teup 0 cap_cmim w=25.8u l=25.8u
Vtlo ntlo 0 {vlo}
Rtlo ntlo tlo {rtap}
Xctlo tlo 0 cap_cmim w=25.8u l=25.8u
Vthi nthi 0 {vhi}
Rthi nthi thi {rtap}
Xcthi thi 0 cap_cmim w=25.8u l=25.8u
* alert dn, alert up, step
Xdn vindn 0 tdn voutdn tedn voutdn ckdn selb en vindn outdn comparator
Xup vinup 0 voutup tup voutup teup ckup selb en vinup outup comparator
Xst vinst 0 tlo voutst thi voutst ckst selb en vinst outst donest comparator_step
* bridge and wire loads
Cldn outdn 0 5f
Clup outup 0 5f
Clst outst 0 5f
Cldone donest 0 5f
.save v(vsup) v(ckdn) v(ckup) v(ckst) v(outdn) v(outup) v(outst) v(donest) v(nen)
.save v(tdn) v(tedn) v(tup) v(teup) v(tlo) v(thi) i(vamdn) i(vamup) i(vamst) i(vckdn)
.control
tran 5p 80n
let vv = v(vsup)[0]
let half = 0.5*vv
let lo10 = 0.1*vv
let hi90 = 0.9*vv
* crossings, missing ones give 1 us
let c = (time gt 44.9e-9) * (v(ckdn) gt half)
let tc_dn_a1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 44.9e-9) * (v(outdn) lt half)
let to_dn_a1 = vecmin(c*time + (1-c)*1e-6)
let d_dn_a1 = to_dn_a1 - tc_dn_a1
let c = (time gt 46.9e-9) * (v(ckdn) gt half)
let tc_dn_a2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 46.9e-9) * (v(outdn) gt half)
let to_dn_a2 = vecmin(c*time + (1-c)*1e-6)
let d_dn_a2 = to_dn_a2 - tc_dn_a2
let c = (time gt 56.9e-9) * (v(ckdn) gt half)
let tc_dn_b1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 56.9e-9) * (v(outdn) lt half)
let to_dn_b1 = vecmin(c*time + (1-c)*1e-6)
let d_dn_b1 = to_dn_b1 - tc_dn_b1
let c = (time gt 58.9e-9) * (v(ckdn) gt half)
let tc_dn_b2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 58.9e-9) * (v(outdn) gt half)
let to_dn_b2 = vecmin(c*time + (1-c)*1e-6)
let d_dn_b2 = to_dn_b2 - tc_dn_b2
let c = (time gt 44.9e-9) * (v(ckup) gt half)
let tc_up_a1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 44.9e-9) * (v(outup) gt half)
let to_up_a1 = vecmin(c*time + (1-c)*1e-6)
let d_up_a1 = to_up_a1 - tc_up_a1
let c = (time gt 46.9e-9) * (v(ckup) gt half)
let tc_up_a2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 46.9e-9) * (v(outup) lt half)
let to_up_a2 = vecmin(c*time + (1-c)*1e-6)
let d_up_a2 = to_up_a2 - tc_up_a2
let c = (time gt 56.9e-9) * (v(ckup) gt half)
let tc_up_b1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 56.9e-9) * (v(outup) gt half)
let to_up_b1 = vecmin(c*time + (1-c)*1e-6)
let d_up_b1 = to_up_b1 - tc_up_b1
let c = (time gt 58.9e-9) * (v(ckup) gt half)
let tc_up_b2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 58.9e-9) * (v(outup) lt half)
let to_up_b2 = vecmin(c*time + (1-c)*1e-6)
let d_up_b2 = to_up_b2 - tc_up_b2
let c = (time gt 44.9e-9) * (v(ckst) gt half)
let tc_st_a1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 44.9e-9) * (v(outst) lt half)
let to_st_a1 = vecmin(c*time + (1-c)*1e-6)
let d_st_a1 = to_st_a1 - tc_st_a1
let c = (time gt 46.9e-9) * (v(ckst) gt half)
let tc_st_a2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 46.9e-9) * (v(outst) gt half)
let to_st_a2 = vecmin(c*time + (1-c)*1e-6)
let d_st_a2 = to_st_a2 - tc_st_a2
let c = (time gt 56.9e-9) * (v(ckst) gt half)
let tc_st_b1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 56.9e-9) * (v(outst) lt half)
let to_st_b1 = vecmin(c*time + (1-c)*1e-6)
let d_st_b1 = to_st_b1 - tc_st_b1
let c = (time gt 58.9e-9) * (v(ckst) gt half)
let tc_st_b2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 58.9e-9) * (v(outst) gt half)
let to_st_b2 = vecmin(c*time + (1-c)*1e-6)
let d_st_b2 = to_st_b2 - tc_st_b2
let c = (time gt 44.9e-9) * (v(donest) gt half)
let td_a1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 44.9e-9) * (v(outst) lt lo10)
let ts_a1 = vecmin(c*time + (1-c)*1e-6)
let sd_a1 = td_a1 - tc_st_a1
let sm_a1 = td_a1 - ts_a1
let c = (time gt 46.9e-9) * (v(donest) gt half)
let td_a2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 46.9e-9) * (v(outst) gt hi90)
let ts_a2 = vecmin(c*time + (1-c)*1e-6)
let sd_a2 = td_a2 - tc_st_a2
let sm_a2 = td_a2 - ts_a2
let c = (time gt 56.9e-9) * (v(donest) gt half)
let td_b1 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 56.9e-9) * (v(outst) lt lo10)
let ts_b1 = vecmin(c*time + (1-c)*1e-6)
let sd_b1 = td_b1 - tc_st_b1
let sm_b1 = td_b1 - ts_b1
let c = (time gt 58.9e-9) * (v(donest) gt half)
let td_b2 = vecmin(c*time + (1-c)*1e-6)
let c = (time gt 58.9e-9) * (v(outst) gt hi90)
let ts_b2 = vecmin(c*time + (1-c)*1e-6)
let sd_b2 = td_b2 - tc_st_b2
let sm_b2 = td_b2 - ts_b2
* outputs before the next edge
meas tran odn22 find v(outdn) at=46.9n
meas tran odn23 find v(outdn) at=48.9n
meas tran odn28 find v(outdn) at=58.9n
meas tran odn29 find v(outdn) at=60.9n
meas tran oup22 find v(outup) at=46.9n
meas tran oup23 find v(outup) at=48.9n
meas tran oup28 find v(outup) at=58.9n
meas tran oup29 find v(outup) at=60.9n
meas tran ost22 find v(outst) at=46.9n
meas tran ost23 find v(outst) at=48.9n
meas tran ost28 find v(outst) at=58.9n
meas tran ost29 find v(outst) at=60.9n
meas tran dst22 find v(donest) at=46.9n
meas tran ooff find v(outst) at=79.9n
meas tran doff find v(donest) at=79.9n
meas tran odnoff find v(outdn) at=79.9n
* taps with EN low, then at edges
meas tran r_tdn find v(tdn) at=8n
meas tran r_tedn find v(tedn) at=8n
meas tran r_tup find v(tup) at=8n
meas tran r_teup find v(teup) at=8n
meas tran r_tlo find v(tlo) at=8n
meas tran r_thi find v(thi) at=8n
meas tran k_tdn1 find v(tdn) at=45.025n
meas tran k_tdn2 find v(tdn) at=47.025n
meas tran k_tedn1 find v(tedn) at=45.025n
meas tran k_tedn2 find v(tedn) at=47.025n
meas tran k_tup1 find v(tup) at=45.025n
meas tran k_tup2 find v(tup) at=47.025n
meas tran k_teup1 find v(teup) at=45.025n
meas tran k_teup2 find v(teup) at=47.025n
meas tran k_tlo1 find v(tlo) at=45.025n
meas tran k_tlo2 find v(tlo) at=47.025n
meas tran k_thi1 find v(thi) at=45.025n
meas tran k_thi2 find v(thi) at=47.025n
* running and idle currents
meas tran idn avg i(vamdn) from=25n to=45n
meas tran iup avg i(vamup) from=25n to=45n
meas tran ist avg i(vamst) from=25n to=45n
meas tran ists avg i(vamst) from=18n to=24n
meas tran odn avg i(vamdn) from=3.8n to=7.8n
meas tran oup avg i(vamup) from=3.8n to=7.8n
meas tran ost avg i(vamst) from=3.8n to=7.8n
meas tran qck integ i(vckdn) from=44.5n to=45.5n
let alert_dn_decision_ps = max(max(d_dn_a1, d_dn_a2), max(d_dn_b1, d_dn_b2))*1e12
let alert_up_decision_ps = max(max(d_up_a1, d_up_a2), max(d_up_b1, d_up_b2))*1e12
let step_decision_ps = max(max(d_st_a1, d_st_a2), max(d_st_b1, d_st_b2))*1e12
let decision_ps = max(max(alert_dn_decision_ps, alert_up_decision_ps), step_decision_ps)
let done_ps = max(max(sd_a1, sd_a2), max(sd_b1, sd_b2))*1e12
let done_margin_ps = min(min(sm_a1, sm_a2), min(sm_b1, sm_b2))*1e12
let ok_dn = (odn22 lt lo10)*(odn23 gt hi90)*(odn28 lt lo10)*(odn29 gt hi90)
let ok_up = (oup22 gt hi90)*(oup23 lt lo10)*(oup28 gt hi90)*(oup29 lt lo10)
let ok_st = (ost22 lt lo10)*(ost23 gt hi90)*(ost28 lt lo10)*(ost29 gt hi90)*(dst22 lt lo10)
let ok_off = (ooff lt lo10)*(doff lt lo10)*(odnoff lt lo10)
let decisions_ok = ok_dn*ok_up*ok_st*ok_off
let energy_fj = idn*vv*2e-9*1e15
let energy_up_fj = iup*vv*2e-9*1e15
let energy_step_fj = (ist - ists)*vv*2e-9*1e15
let static_ua = ists*1e6
let off_na = max(max(abs(odn), abs(oup)), abs(ost))*1e9
let clk_load_ff = -qck/vv*1e15
let kick_dn_mv = max(abs(k_tdn1 - r_tdn), abs(k_tdn2 - r_tdn))*1e3
let kick_dn_idle_mv = max(abs(k_tedn1 - r_tedn), abs(k_tedn2 - r_tedn))*1e3
let kick_up_mv = max(abs(k_tup1 - r_tup), abs(k_tup2 - r_tup))*1e3
let kick_up_idle_mv = max(abs(k_teup1 - r_teup), abs(k_teup2 - r_teup))*1e3
let kick_step_mv = max(abs(k_tlo1 - r_tlo), abs(k_tlo2 - r_tlo))*1e3
let kick_step_idle_mv = max(abs(k_thi1 - r_thi), abs(k_thi2 - r_thi))*1e3
let kick_mv = max(max(kick_dn_mv, kick_up_mv), kick_step_mv)
let kick_idle_mv = max(max(kick_dn_idle_mv, kick_up_idle_mv), kick_step_idle_mv)
let decision_alert_dn_a_fall_ps = d_dn_a1*1e12
echo "decision_alert_dn_a_fall_ps = $&decision_alert_dn_a_fall_ps"
let decision_alert_dn_a_rise_ps = d_dn_a2*1e12
echo "decision_alert_dn_a_rise_ps = $&decision_alert_dn_a_rise_ps"
let decision_alert_dn_b_fall_ps = d_dn_b1*1e12
echo "decision_alert_dn_b_fall_ps = $&decision_alert_dn_b_fall_ps"
let decision_alert_dn_b_rise_ps = d_dn_b2*1e12
echo "decision_alert_dn_b_rise_ps = $&decision_alert_dn_b_rise_ps"
let decision_alert_up_a_rise_ps = d_up_a1*1e12
echo "decision_alert_up_a_rise_ps = $&decision_alert_up_a_rise_ps"
let decision_alert_up_a_fall_ps = d_up_a2*1e12
echo "decision_alert_up_a_fall_ps = $&decision_alert_up_a_fall_ps"
let decision_alert_up_b_rise_ps = d_up_b1*1e12
echo "decision_alert_up_b_rise_ps = $&decision_alert_up_b_rise_ps"
let decision_alert_up_b_fall_ps = d_up_b2*1e12
echo "decision_alert_up_b_fall_ps = $&decision_alert_up_b_fall_ps"
let decision_step_a_fall_ps = d_st_a1*1e12
echo "decision_step_a_fall_ps = $&decision_step_a_fall_ps"
let decision_step_a_rise_ps = d_st_a2*1e12
echo "decision_step_a_rise_ps = $&decision_step_a_rise_ps"
let decision_step_b_fall_ps = d_st_b1*1e12
echo "decision_step_b_fall_ps = $&decision_step_b_fall_ps"
let decision_step_b_rise_ps = d_st_b2*1e12
echo "decision_step_b_rise_ps = $&decision_step_b_rise_ps"
echo "alert_dn_decision_ps = $&alert_dn_decision_ps"
echo "alert_up_decision_ps = $&alert_up_decision_ps"
echo "step_decision_ps = $&step_decision_ps"
echo "decision_ps = $&decision_ps"
let done_a_fall_ps = sd_a1*1e12
echo "done_a_fall_ps = $&done_a_fall_ps"
let done_margin_a_fall_ps = sm_a1*1e12
echo "done_margin_a_fall_ps = $&done_margin_a_fall_ps"
let done_a_rise_ps = sd_a2*1e12
echo "done_a_rise_ps = $&done_a_rise_ps"
let done_margin_a_rise_ps = sm_a2*1e12
echo "done_margin_a_rise_ps = $&done_margin_a_rise_ps"
let done_b_fall_ps = sd_b1*1e12
echo "done_b_fall_ps = $&done_b_fall_ps"
let done_margin_b_fall_ps = sm_b1*1e12
echo "done_margin_b_fall_ps = $&done_margin_b_fall_ps"
let done_b_rise_ps = sd_b2*1e12
echo "done_b_rise_ps = $&done_b_rise_ps"
let done_margin_b_rise_ps = sm_b2*1e12
echo "done_margin_b_rise_ps = $&done_margin_b_rise_ps"
echo "done_ps = $&done_ps"
echo "done_margin_ps = $&done_margin_ps"
echo "energy_fj = $&energy_fj"
echo "energy_up_fj = $&energy_up_fj"
echo "energy_step_fj = $&energy_step_fj"
echo "static_ua = $&static_ua"
echo "kick_dn_mv = $&kick_dn_mv"
echo "kick_dn_idle_mv = $&kick_dn_idle_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_up_idle_mv = $&kick_up_idle_mv"
echo "kick_step_mv = $&kick_step_mv"
echo "kick_step_idle_mv = $&kick_step_idle_mv"
echo "kick_mv = $&kick_mv"
echo "kick_idle_mv = $&kick_idle_mv"
echo "off_na = $&off_na"
echo "clk_load_ff = $&clk_load_ff"
echo "decisions_ok = $&decisions_ok"
.endc
.end
