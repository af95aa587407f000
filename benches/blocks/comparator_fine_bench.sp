* fine comparator block bench
.option method=gear reltol=1e-4
* supply through 1 ohm with 1 nF; vam reads the cell pin current
Vsup vsup 0 {vdd}
Rsup vsup vdec 1
Cdec vdec 0 1n
Vam vdec vin 0
* VREF through 1 kohm with 20 pF of cap_cmim
Vref nref 0 {vref}
Rref nref ref 1k
Xcref0 ref 0 cap_cmim w=57.7u l=57.7u
Xcref1 ref 0 cap_cmim w=57.7u l=57.7u
Xcref2 ref 0 cap_cmim w=57.7u l=57.7u
Xcref3 ref 0 cap_cmim w=57.7u l=57.7u
* pinned taps through 10 kohm with 1 pF of cap_cmim
Vdn ndn 0 {vref-12m}
Rdn ndn tdn 10k
Xcdn tdn 0 cap_cmim w=25.8u l=25.8u
Vup nup 0 {vref+12m}
Rup nup tup 10k
Xcup tup 0 cap_cmim w=25.8u l=25.8u
* VOUT side through 1 ohm: +-5 mV twice, then +-1 mV, around each threshold
Vinn ninn 0 PWL(0 {vref}
+ 53.0n {vref} 53.1n {vref-5m}
+ 57.0n {vref-5m} 57.1n {vref+5m}
+ 61.0n {vref+5m} 61.1n {vref-1m}
+ 65.0n {vref-1m} 65.1n {vref+1m}
+ 69.0n {vref+1m} 69.1n {vref-1m}
+ 73.0n {vref-1m} 73.1n {vref+1m}
+ 77.0n {vref+1m} 77.1n {vref-1m}
+ 81.0n {vref-1m} 81.1n {vref+1m}
+ 85.0n {vref+1m} 85.1n {vref-1m}
+ 89.0n {vref-1m} 89.1n {vref+1m}
+ 93.0n {vref+1m} 93.1n {vref-1m}
+ 97.0n {vref-1m} 97.1n {vref+1m}
+ 101.0n {vref+1m} 101.1n {vref-12m-5m}
+ 105.0n {vref-12m-5m} 105.1n {vref-12m+5m}
+ 109.0n {vref-12m+5m} 109.1n {vref-12m-1m}
+ 113.0n {vref-12m-1m} 113.1n {vref-12m+1m}
+ 117.0n {vref-12m+1m} 117.1n {vref-12m-1m}
+ 121.0n {vref-12m-1m} 121.1n {vref-12m+1m}
+ 125.0n {vref-12m+1m} 125.1n {vref-12m-1m}
+ 129.0n {vref-12m-1m} 129.1n {vref-12m+1m}
+ 133.0n {vref-12m+1m} 133.1n {vref-12m-1m}
+ 137.0n {vref-12m-1m} 137.1n {vref-12m+1m}
+ 141.0n {vref-12m+1m} 141.1n {vref-12m-1m}
+ 145.0n {vref-12m-1m} 145.1n {vref-12m+1m}
+ 149.0n {vref-12m+1m} 149.1n {vref+12m-5m}
+ 153.0n {vref+12m-5m} 153.1n {vref+12m+5m}
+ 157.0n {vref+12m+5m} 157.1n {vref+12m-1m}
+ 161.0n {vref+12m-1m} 161.1n {vref+12m+1m}
+ 165.0n {vref+12m+1m} 165.1n {vref+12m-1m}
+ 169.0n {vref+12m-1m} 169.1n {vref+12m+1m}
+ 173.0n {vref+12m+1m} 173.1n {vref+12m-1m}
+ 177.0n {vref+12m-1m} 177.1n {vref+12m+1m}
+ 181.0n {vref+12m+1m} 181.1n {vref+12m-1m}
+ 185.0n {vref+12m-1m} 185.1n {vref+12m+1m}
+ 189.0n {vref+12m+1m} 189.1n {vref+12m-1m}
+ 193.0n {vref+12m-1m} 193.1n {vref+12m+1m}
+ )
Rinn ninn inn 1
* 250 MHz clock through 50 ohm, 50 ps edges
Vclk nclk 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Rclk nclk clk 50
* EN, SEL1, SEL2 through 1 kohm with 100 ps edges
Ven nen 0 PWL(0 0 52.5n 0 52.6n {vdd} 196.5n {vdd} 196.6n 0)
Ren nen en 1k
Vs1 ns1 0 PWL(0 0 100.5n 0 100.6n {vdd} 148.5n {vdd} 148.6n 0)
Rs1 ns1 sel1 1k
Vs2 ns2 0 PWL(0 0 148.5n 0 148.6n {vdd})
Rs2 ns2 sel2 1k
Xdut vin 0 inn ref tdn tup clk sel1 sel2 en out comparator_fine
Cout out 0 5f
.save v(clk) v(out) v(vin) v(ref) v(tdn) v(tup) i(vam) i(vclk)
.control
tran 2p 210.6n
let half = 0.5*v(vin)[0]
let vdd_pin = v(vin)[0]
* EN low for 50 ns: reference levels and settled cell current with CLK running
meas tran ref0 find v(ref) at=51.8n
meas tran dn0 find v(tdn) at=51.8n
meas tran up0 find v(tup) at=51.8n
meas tran ioff1 avg i(vam) from=42.5n to=50.5n
meas tran ioff2 avg i(vam) from=202.5n to=210.5n
meas tran outoff find v(out) at=210.5n
* CLK pin charge on one rising edge, EN low
meas tran qclk integ i(vclk) from=45.9n to=46.6n
let clk_load_ff = -qclk/vdd_pin*1e15
let off_na = ioff1*1e9
let off_after_en_na = ioff2*1e9
echo "clk_load_ff = $&clk_load_ff"
echo "off_na = $&off_na"
echo "off_after_en_na = $&off_after_en_na"
let reset_ok = outoff lt 0.1*vdd_pin
echo "reset_ok = $&reset_ok"
* pair 0: decisions at 5 mV and 1 mV, both directions
meas tran c_p0_5mv_rise when v(clk)=$&half rise=1 td=53.8n
meas tran o_p0_5mv_rise when v(out)=$&half rise=1 td=53.8n
meas tran c_p0_5mv_fall when v(clk)=$&half rise=1 td=57.8n
meas tran o_p0_5mv_fall when v(out)=$&half fall=1 td=57.8n
meas tran c_p0_rise when v(clk)=$&half rise=1 td=93.8n
meas tran o_p0_rise when v(out)=$&half rise=1 td=93.8n
meas tran c_p0_fall when v(clk)=$&half rise=1 td=97.8n
meas tran o_p0_fall when v(out)=$&half fall=1 td=97.8n
let decision_p0_5mv_rise_ps = (o_p0_5mv_rise - c_p0_5mv_rise)*1e12
echo "decision_p0_5mv_rise_ps = $&decision_p0_5mv_rise_ps"
let decision_p0_5mv_fall_ps = (o_p0_5mv_fall - c_p0_5mv_fall)*1e12
echo "decision_p0_5mv_fall_ps = $&decision_p0_5mv_fall_ps"
let decision_p0_rise_ps = (o_p0_rise - c_p0_rise)*1e12
echo "decision_p0_rise_ps = $&decision_p0_rise_ps"
let decision_p0_fall_ps = (o_p0_fall - c_p0_fall)*1e12
echo "decision_p0_fall_ps = $&decision_p0_fall_ps"
* pair 0: OUT before each next edge, 1 mV
meas tran s_p0_2 find v(out) at=65.5n
meas tran s_p0_3 find v(out) at=69.5n
meas tran s_p0_4 find v(out) at=73.5n
meas tran s_p0_5 find v(out) at=77.5n
meas tran s_p0_6 find v(out) at=81.5n
meas tran s_p0_7 find v(out) at=85.5n
meas tran s_p0_8 find v(out) at=89.5n
meas tran s_p0_9 find v(out) at=93.5n
meas tran s_p0_10 find v(out) at=97.5n
meas tran s_p0_11 find v(out) at=101.5n
let correct_p0 = (s_p0_2 gt $&half)*(s_p0_3 lt $&half)*(s_p0_4 gt $&half)*(s_p0_5 lt $&half)*(s_p0_6 gt $&half)*(s_p0_7 lt $&half)*(s_p0_8 gt $&half)*(s_p0_9 lt $&half)*(s_p0_10 gt $&half)*(s_p0_11 lt $&half)
echo "correct_p0 = $&correct_p0"
* pair 0: tap levels at its last three edges and the next section's first
meas tran e_p0_9 when v(clk)=$&half rise=1 td=89.8n
meas tran ref_p0_9 find v(ref) at=$&e_p0_9
meas tran tdn_p0_9 find v(tdn) at=$&e_p0_9
meas tran tup_p0_9 find v(tup) at=$&e_p0_9
meas tran e_p0_10 when v(clk)=$&half rise=1 td=93.8n
meas tran ref_p0_10 find v(ref) at=$&e_p0_10
meas tran tdn_p0_10 find v(tdn) at=$&e_p0_10
meas tran tup_p0_10 find v(tup) at=$&e_p0_10
meas tran e_p0_11 when v(clk)=$&half rise=1 td=97.8n
meas tran ref_p0_11 find v(ref) at=$&e_p0_11
meas tran tdn_p0_11 find v(tdn) at=$&e_p0_11
meas tran tup_p0_11 find v(tup) at=$&e_p0_11
meas tran e_p0_12 when v(clk)=$&half rise=1 td=101.8n
meas tran ref_p0_12 find v(ref) at=$&e_p0_12
meas tran tdn_p0_12 find v(tdn) at=$&e_p0_12
meas tran tup_p0_12 find v(tup) at=$&e_p0_12
meas tran iact_p0 avg i(vam) from=61.5n to=101.5n
let energy_p0_fj = iact_p0*vdd_pin*4e-9*1e15
echo "energy_p0_fj = $&energy_p0_fj"
let k_ref_p0 = max(max(abs(ref_p0_9 - ref0), abs(ref_p0_10 - ref0)), abs(ref_p0_11 - ref0))*1e3
let k_tdn_p0 = max(max(abs(tdn_p0_9 - dn0), abs(tdn_p0_10 - dn0)), abs(tdn_p0_11 - dn0))*1e3
let k_tup_p0 = max(max(abs(tup_p0_9 - up0), abs(tup_p0_10 - up0)), abs(tup_p0_11 - up0))*1e3
* pair 1: decisions at 5 mV and 1 mV, both directions
meas tran c_p1_5mv_rise when v(clk)=$&half rise=1 td=101.8n
meas tran o_p1_5mv_rise when v(out)=$&half rise=1 td=101.8n
meas tran c_p1_5mv_fall when v(clk)=$&half rise=1 td=105.8n
meas tran o_p1_5mv_fall when v(out)=$&half fall=1 td=105.8n
meas tran c_p1_rise when v(clk)=$&half rise=1 td=141.8n
meas tran o_p1_rise when v(out)=$&half rise=1 td=141.8n
meas tran c_p1_fall when v(clk)=$&half rise=1 td=145.8n
meas tran o_p1_fall when v(out)=$&half fall=1 td=145.8n
let decision_p1_5mv_rise_ps = (o_p1_5mv_rise - c_p1_5mv_rise)*1e12
echo "decision_p1_5mv_rise_ps = $&decision_p1_5mv_rise_ps"
let decision_p1_5mv_fall_ps = (o_p1_5mv_fall - c_p1_5mv_fall)*1e12
echo "decision_p1_5mv_fall_ps = $&decision_p1_5mv_fall_ps"
let decision_p1_rise_ps = (o_p1_rise - c_p1_rise)*1e12
echo "decision_p1_rise_ps = $&decision_p1_rise_ps"
let decision_p1_fall_ps = (o_p1_fall - c_p1_fall)*1e12
echo "decision_p1_fall_ps = $&decision_p1_fall_ps"
* pair 1: OUT before each next edge, 1 mV
meas tran s_p1_2 find v(out) at=113.5n
meas tran s_p1_3 find v(out) at=117.5n
meas tran s_p1_4 find v(out) at=121.5n
meas tran s_p1_5 find v(out) at=125.5n
meas tran s_p1_6 find v(out) at=129.5n
meas tran s_p1_7 find v(out) at=133.5n
meas tran s_p1_8 find v(out) at=137.5n
meas tran s_p1_9 find v(out) at=141.5n
meas tran s_p1_10 find v(out) at=145.5n
meas tran s_p1_11 find v(out) at=149.5n
let correct_p1 = (s_p1_2 gt $&half)*(s_p1_3 lt $&half)*(s_p1_4 gt $&half)*(s_p1_5 lt $&half)*(s_p1_6 gt $&half)*(s_p1_7 lt $&half)*(s_p1_8 gt $&half)*(s_p1_9 lt $&half)*(s_p1_10 gt $&half)*(s_p1_11 lt $&half)
echo "correct_p1 = $&correct_p1"
* pair 1: tap levels at its last three edges and the next section's first
meas tran e_p1_9 when v(clk)=$&half rise=1 td=137.8n
meas tran ref_p1_9 find v(ref) at=$&e_p1_9
meas tran tdn_p1_9 find v(tdn) at=$&e_p1_9
meas tran tup_p1_9 find v(tup) at=$&e_p1_9
meas tran e_p1_10 when v(clk)=$&half rise=1 td=141.8n
meas tran ref_p1_10 find v(ref) at=$&e_p1_10
meas tran tdn_p1_10 find v(tdn) at=$&e_p1_10
meas tran tup_p1_10 find v(tup) at=$&e_p1_10
meas tran e_p1_11 when v(clk)=$&half rise=1 td=145.8n
meas tran ref_p1_11 find v(ref) at=$&e_p1_11
meas tran tdn_p1_11 find v(tdn) at=$&e_p1_11
meas tran tup_p1_11 find v(tup) at=$&e_p1_11
meas tran e_p1_12 when v(clk)=$&half rise=1 td=149.8n
meas tran ref_p1_12 find v(ref) at=$&e_p1_12
meas tran tdn_p1_12 find v(tdn) at=$&e_p1_12
meas tran tup_p1_12 find v(tup) at=$&e_p1_12
meas tran iact_p1 avg i(vam) from=109.5n to=149.5n
let energy_p1_fj = iact_p1*vdd_pin*4e-9*1e15
echo "energy_p1_fj = $&energy_p1_fj"
let k_ref_p1 = max(max(abs(ref_p1_9 - ref0), abs(ref_p1_10 - ref0)), abs(ref_p1_11 - ref0))*1e3
let k_tdn_p1 = max(max(abs(tdn_p1_9 - dn0), abs(tdn_p1_10 - dn0)), abs(tdn_p1_11 - dn0))*1e3
let k_tup_p1 = max(max(abs(tup_p1_9 - up0), abs(tup_p1_10 - up0)), abs(tup_p1_11 - up0))*1e3
* pair 2: decisions at 5 mV and 1 mV, both directions
meas tran c_p2_5mv_rise when v(clk)=$&half rise=1 td=149.8n
meas tran o_p2_5mv_rise when v(out)=$&half rise=1 td=149.8n
meas tran c_p2_5mv_fall when v(clk)=$&half rise=1 td=153.8n
meas tran o_p2_5mv_fall when v(out)=$&half fall=1 td=153.8n
meas tran c_p2_rise when v(clk)=$&half rise=1 td=189.8n
meas tran o_p2_rise when v(out)=$&half rise=1 td=189.8n
meas tran c_p2_fall when v(clk)=$&half rise=1 td=193.8n
meas tran o_p2_fall when v(out)=$&half fall=1 td=193.8n
let decision_p2_5mv_rise_ps = (o_p2_5mv_rise - c_p2_5mv_rise)*1e12
echo "decision_p2_5mv_rise_ps = $&decision_p2_5mv_rise_ps"
let decision_p2_5mv_fall_ps = (o_p2_5mv_fall - c_p2_5mv_fall)*1e12
echo "decision_p2_5mv_fall_ps = $&decision_p2_5mv_fall_ps"
let decision_p2_rise_ps = (o_p2_rise - c_p2_rise)*1e12
echo "decision_p2_rise_ps = $&decision_p2_rise_ps"
let decision_p2_fall_ps = (o_p2_fall - c_p2_fall)*1e12
echo "decision_p2_fall_ps = $&decision_p2_fall_ps"
* pair 2: OUT before each next edge, 1 mV
meas tran s_p2_2 find v(out) at=161.5n
meas tran s_p2_3 find v(out) at=165.5n
meas tran s_p2_4 find v(out) at=169.5n
meas tran s_p2_5 find v(out) at=173.5n
meas tran s_p2_6 find v(out) at=177.5n
meas tran s_p2_7 find v(out) at=181.5n
meas tran s_p2_8 find v(out) at=185.5n
meas tran s_p2_9 find v(out) at=189.5n
meas tran s_p2_10 find v(out) at=193.5n
meas tran s_p2_11 find v(out) at=197.5n
let correct_p2 = (s_p2_2 gt $&half)*(s_p2_3 lt $&half)*(s_p2_4 gt $&half)*(s_p2_5 lt $&half)*(s_p2_6 gt $&half)*(s_p2_7 lt $&half)*(s_p2_8 gt $&half)*(s_p2_9 lt $&half)*(s_p2_10 gt $&half)*(s_p2_11 lt $&half)
echo "correct_p2 = $&correct_p2"
* pair 2: tap levels at its last three edges and the next section's first
meas tran e_p2_9 when v(clk)=$&half rise=1 td=185.8n
meas tran ref_p2_9 find v(ref) at=$&e_p2_9
meas tran tdn_p2_9 find v(tdn) at=$&e_p2_9
meas tran tup_p2_9 find v(tup) at=$&e_p2_9
meas tran e_p2_10 when v(clk)=$&half rise=1 td=189.8n
meas tran ref_p2_10 find v(ref) at=$&e_p2_10
meas tran tdn_p2_10 find v(tdn) at=$&e_p2_10
meas tran tup_p2_10 find v(tup) at=$&e_p2_10
meas tran e_p2_11 when v(clk)=$&half rise=1 td=193.8n
meas tran ref_p2_11 find v(ref) at=$&e_p2_11
meas tran tdn_p2_11 find v(tdn) at=$&e_p2_11
meas tran tup_p2_11 find v(tup) at=$&e_p2_11
meas tran e_p2_12 when v(clk)=$&half rise=1 td=197.8n
meas tran ref_p2_12 find v(ref) at=$&e_p2_12
meas tran tdn_p2_12 find v(tdn) at=$&e_p2_12
meas tran tup_p2_12 find v(tup) at=$&e_p2_12
meas tran iact_p2 avg i(vam) from=157.5n to=197.5n
let energy_p2_fj = iact_p2*vdd_pin*4e-9*1e15
echo "energy_p2_fj = $&energy_p2_fj"
let k_ref_p2 = max(max(abs(ref_p2_9 - ref0), abs(ref_p2_10 - ref0)), abs(ref_p2_11 - ref0))*1e3
let k_tdn_p2 = max(max(abs(tdn_p2_9 - dn0), abs(tdn_p2_10 - dn0)), abs(tdn_p2_11 - dn0))*1e3
let k_tup_p2 = max(max(abs(tup_p2_9 - up0), abs(tup_p2_10 - up0)), abs(tup_p2_11 - up0))*1e3
* kick left at the next decision, clocked and idle pairs
let kick_vref_mv = k_ref_p0
let kick_vref_idle_mv = max(k_ref_p1, k_ref_p2)
let kick_tap_mv = max(k_tdn_p1, k_tup_p2)
let kick_tap_idle_mv = max(max(k_tdn_p0, k_tdn_p2), max(k_tup_p0, k_tup_p1))
let kick_tap_select_mv = max(abs(tdn_p0_12 - dn0), abs(tup_p1_12 - up0))*1e3
let energy_fj = energy_p0_fj
echo "kick_vref_mv = $&kick_vref_mv"
echo "kick_vref_idle_mv = $&kick_vref_idle_mv"
echo "kick_tap_mv = $&kick_tap_mv"
echo "kick_tap_idle_mv = $&kick_tap_idle_mv"
echo "kick_tap_select_mv = $&kick_tap_select_mv"
echo "energy_fj = $&energy_fj"
let decision_ps = max(decision_p0_rise_ps, decision_p0_fall_ps)
let correct = correct_p0*correct_p1*correct_p2
echo "correct = $&correct"
echo "decision_ps = $&decision_ps"
.endc
.end
