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
* VOUT side through 1 ohm: 1 ns after each edge it steps to the next
* decision's level, +-1 mV ten times then +-5 mV, around each threshold;
* a section's first level is set with its select, 4 ns before its edge 0
Vinn ninn 0 PWL(0 {vref}
+ 53.9n {vref} 54.0n {vref-1m}
+ 59.0n {vref-1m} 59.1n {vref+1m}
+ 63.0n {vref+1m} 63.1n {vref-1m}
+ 67.0n {vref-1m} 67.1n {vref+1m}
+ 71.0n {vref+1m} 71.1n {vref-1m}
+ 75.0n {vref-1m} 75.1n {vref+1m}
+ 79.0n {vref+1m} 79.1n {vref-1m}
+ 83.0n {vref-1m} 83.1n {vref+1m}
+ 87.0n {vref+1m} 87.1n {vref-1m}
+ 91.0n {vref-1m} 91.1n {vref+1m}
+ 95.0n {vref+1m} 95.1n {vref-5m}
+ 99.0n {vref-5m} 99.1n {vref+5m}
+ 105.9n {vref+5m} 106.0n {vref-12m-1m}
+ 111.0n {vref-12m-1m} 111.1n {vref-12m+1m}
+ 115.0n {vref-12m+1m} 115.1n {vref-12m-1m}
+ 119.0n {vref-12m-1m} 119.1n {vref-12m+1m}
+ 123.0n {vref-12m+1m} 123.1n {vref-12m-1m}
+ 127.0n {vref-12m-1m} 127.1n {vref-12m+1m}
+ 131.0n {vref-12m+1m} 131.1n {vref-12m-1m}
+ 135.0n {vref-12m-1m} 135.1n {vref-12m+1m}
+ 139.0n {vref-12m+1m} 139.1n {vref-12m-1m}
+ 143.0n {vref-12m-1m} 143.1n {vref-12m+1m}
+ 147.0n {vref-12m+1m} 147.1n {vref-12m-5m}
+ 151.0n {vref-12m-5m} 151.1n {vref-12m+5m}
+ 157.9n {vref-12m+5m} 158.0n {vref+12m-1m}
+ 163.0n {vref+12m-1m} 163.1n {vref+12m+1m}
+ 167.0n {vref+12m+1m} 167.1n {vref+12m-1m}
+ 171.0n {vref+12m-1m} 171.1n {vref+12m+1m}
+ 175.0n {vref+12m+1m} 175.1n {vref+12m-1m}
+ 179.0n {vref+12m-1m} 179.1n {vref+12m+1m}
+ 183.0n {vref+12m+1m} 183.1n {vref+12m-1m}
+ 187.0n {vref+12m-1m} 187.1n {vref+12m+1m}
+ 191.0n {vref+12m+1m} 191.1n {vref+12m-1m}
+ 195.0n {vref+12m-1m} 195.1n {vref+12m+1m}
+ 199.0n {vref+12m+1m} 199.1n {vref+12m-5m}
+ 203.0n {vref+12m-5m} 203.1n {vref+12m+5m}
+ )
Rinn ninn inn 1
* 250 MHz clock through 50 ohm, 50 ps edges; edges at 2 ns + 4 ns n
Vclk nclk 0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n)
Rclk nclk clk 50
* EN, SEL1, SEL2 through 1 kohm with 100 ps edges; selects change at
* a section's edge -1, one period before its first decision
Ven nen 0 PWL(0 0 50.45n 0 50.55n {vdd} 208.45n {vdd} 208.55n 0)
Ren nen en 1k
Vs1 ns1 0 PWL(0 0 105.9n 0 106.0n {vdd} 157.9n {vdd} 158.0n 0)
Rs1 ns1 sel1 1k
Vs2 ns2 0 PWL(0 0 157.9n 0 158.0n {vdd})
Rs2 ns2 sel2 1k
Xdut vin 0 inn ref tdn tup clk sel1 sel2 en out comparator_fine
Cout out 0 5f
.save v(clk) v(out) v(vin) v(ref) v(tdn) v(tup) i(vam) i(vclk)
.control
tran 5p 220n
let half = 0.5*v(vin)[0]
let vdd_pin = v(vin)[0]
* EN low: reference levels and cell current with CLK running
meas tran ref0 find v(ref) at=50.4n
meas tran dn0 find v(tdn) at=50.4n
meas tran up0 find v(tup) at=50.4n
meas tran ioff1 avg i(vam) from=27n to=47n
meas tran ioff2 avg i(vam) from=211n to=219n
meas tran outoff0 find v(out) at=50.4n
meas tran outoff find v(out) at=219.5n
* CLK pin charge on one rising edge, EN low
meas tran qclk integ i(vclk) from=41.9n to=42.6n
let clk_load_ff = -qclk/vdd_pin*1e15
let off_na = ioff1*1e9
let off_after_en_na = ioff2*1e9
echo "clk_load_ff = $&clk_load_ff"
echo "off_na = $&off_na"
echo "off_after_en_na = $&off_after_en_na"
let reset_ok = (outoff lt 0.1*vdd_pin)*(outoff0 lt 0.1*vdd_pin)
echo "reset_ok = $&reset_ok"
* static current: EN high, late in a CLK low phase
meas tran istat avg i(vam) from=81.0n to=81.9n
let static_ua = istat*1e6
echo "static_ua = $&static_ua"
* pair 0: decision times, 1 mV at edges 8 and 9, 5 mV at 10 and 11
meas tran c_p0_rise when v(clk)=$&half rise=1 td=89.8n
meas tran o_p0_rise when v(out)=$&half rise=1 td=89.8n
let decision_p0_rise_ps = (o_p0_rise - c_p0_rise)*1e12
echo "decision_p0_rise_ps = $&decision_p0_rise_ps"
meas tran c_p0_fall when v(clk)=$&half rise=1 td=93.8n
meas tran o_p0_fall when v(out)=$&half fall=1 td=93.8n
let decision_p0_fall_ps = (o_p0_fall - c_p0_fall)*1e12
echo "decision_p0_fall_ps = $&decision_p0_fall_ps"
meas tran c_p0_5mv_rise when v(clk)=$&half rise=1 td=97.8n
meas tran o_p0_5mv_rise when v(out)=$&half rise=1 td=97.8n
let decision_p0_5mv_rise_ps = (o_p0_5mv_rise - c_p0_5mv_rise)*1e12
echo "decision_p0_5mv_rise_ps = $&decision_p0_5mv_rise_ps"
meas tran c_p0_5mv_fall when v(clk)=$&half rise=1 td=101.8n
meas tran o_p0_5mv_fall when v(out)=$&half fall=1 td=101.8n
let decision_p0_5mv_fall_ps = (o_p0_5mv_fall - c_p0_5mv_fall)*1e12
echo "decision_p0_5mv_fall_ps = $&decision_p0_5mv_fall_ps"
* pair 0: OUT before each next edge; edge 0 is the first after the select change
meas tran s_p0_0 find v(out) at=61.7n
meas tran s_p0_1 find v(out) at=65.7n
meas tran s_p0_2 find v(out) at=69.7n
meas tran s_p0_3 find v(out) at=73.7n
meas tran s_p0_4 find v(out) at=77.7n
meas tran s_p0_5 find v(out) at=81.7n
meas tran s_p0_6 find v(out) at=85.7n
meas tran s_p0_7 find v(out) at=89.7n
meas tran s_p0_8 find v(out) at=93.7n
meas tran s_p0_9 find v(out) at=97.7n
meas tran s_p0_10 find v(out) at=101.7n
meas tran s_p0_11 find v(out) at=105.7n
let correct_p0 = (s_p0_0 gt $&half)*(s_p0_1 lt $&half)*(s_p0_2 gt $&half)*(s_p0_3 lt $&half)*(s_p0_4 gt $&half)*(s_p0_5 lt $&half)*(s_p0_6 gt $&half)*(s_p0_7 lt $&half)*(s_p0_8 gt $&half)*(s_p0_9 lt $&half)*(s_p0_10 gt $&half)*(s_p0_11 lt $&half)
echo "correct_p0 = $&correct_p0"
* pair 0: levels at edge 0 and at edges 7 to 9
meas tran ref_p0_0 find v(ref) at=58.0n
meas tran tdn_p0_0 find v(tdn) at=58.0n
meas tran tup_p0_0 find v(tup) at=58.0n
meas tran ref_p0_7 find v(ref) at=86.0n
meas tran tdn_p0_7 find v(tdn) at=86.0n
meas tran tup_p0_7 find v(tup) at=86.0n
meas tran ref_p0_8 find v(ref) at=90.0n
meas tran tdn_p0_8 find v(tdn) at=90.0n
meas tran tup_p0_8 find v(tup) at=90.0n
meas tran ref_p0_9 find v(ref) at=94.0n
meas tran tdn_p0_9 find v(tdn) at=94.0n
meas tran tup_p0_9 find v(tup) at=94.0n
let k_ref_p0 = max(max(abs(ref_p0_7 - ref0), abs(ref_p0_8 - ref0)), abs(ref_p0_9 - ref0))*1e3
let k0_ref_p0 = abs(ref_p0_0 - ref0)*1e3
let k_tdn_p0 = max(max(abs(tdn_p0_7 - dn0), abs(tdn_p0_8 - dn0)), abs(tdn_p0_9 - dn0))*1e3
let k0_tdn_p0 = abs(tdn_p0_0 - dn0)*1e3
let k_tup_p0 = max(max(abs(tup_p0_7 - up0), abs(tup_p0_8 - up0)), abs(tup_p0_9 - up0))*1e3
let k0_tup_p0 = abs(tup_p0_0 - up0)*1e3
meas tran iact_p0 avg i(vam) from=57n to=97n
let energy_p0_fj = iact_p0*vdd_pin*4e-9*1e15
echo "energy_p0_fj = $&energy_p0_fj"
* pair 1: decision times, 1 mV at edges 8 and 9, 5 mV at 10 and 11
meas tran c_p1_rise when v(clk)=$&half rise=1 td=141.8n
meas tran o_p1_rise when v(out)=$&half rise=1 td=141.8n
let decision_p1_rise_ps = (o_p1_rise - c_p1_rise)*1e12
echo "decision_p1_rise_ps = $&decision_p1_rise_ps"
meas tran c_p1_fall when v(clk)=$&half rise=1 td=145.8n
meas tran o_p1_fall when v(out)=$&half fall=1 td=145.8n
let decision_p1_fall_ps = (o_p1_fall - c_p1_fall)*1e12
echo "decision_p1_fall_ps = $&decision_p1_fall_ps"
meas tran c_p1_5mv_rise when v(clk)=$&half rise=1 td=149.8n
meas tran o_p1_5mv_rise when v(out)=$&half rise=1 td=149.8n
let decision_p1_5mv_rise_ps = (o_p1_5mv_rise - c_p1_5mv_rise)*1e12
echo "decision_p1_5mv_rise_ps = $&decision_p1_5mv_rise_ps"
meas tran c_p1_5mv_fall when v(clk)=$&half rise=1 td=153.8n
meas tran o_p1_5mv_fall when v(out)=$&half fall=1 td=153.8n
let decision_p1_5mv_fall_ps = (o_p1_5mv_fall - c_p1_5mv_fall)*1e12
echo "decision_p1_5mv_fall_ps = $&decision_p1_5mv_fall_ps"
* pair 1: OUT before each next edge; edge 0 is the first after the select change
meas tran s_p1_0 find v(out) at=113.7n
meas tran s_p1_1 find v(out) at=117.7n
meas tran s_p1_2 find v(out) at=121.7n
meas tran s_p1_3 find v(out) at=125.7n
meas tran s_p1_4 find v(out) at=129.7n
meas tran s_p1_5 find v(out) at=133.7n
meas tran s_p1_6 find v(out) at=137.7n
meas tran s_p1_7 find v(out) at=141.7n
meas tran s_p1_8 find v(out) at=145.7n
meas tran s_p1_9 find v(out) at=149.7n
meas tran s_p1_10 find v(out) at=153.7n
meas tran s_p1_11 find v(out) at=157.7n
let correct_p1 = (s_p1_0 gt $&half)*(s_p1_1 lt $&half)*(s_p1_2 gt $&half)*(s_p1_3 lt $&half)*(s_p1_4 gt $&half)*(s_p1_5 lt $&half)*(s_p1_6 gt $&half)*(s_p1_7 lt $&half)*(s_p1_8 gt $&half)*(s_p1_9 lt $&half)*(s_p1_10 gt $&half)*(s_p1_11 lt $&half)
echo "correct_p1 = $&correct_p1"
* pair 1: levels at edge 0 and at edges 7 to 9
meas tran ref_p1_0 find v(ref) at=110.0n
meas tran tdn_p1_0 find v(tdn) at=110.0n
meas tran tup_p1_0 find v(tup) at=110.0n
meas tran ref_p1_7 find v(ref) at=138.0n
meas tran tdn_p1_7 find v(tdn) at=138.0n
meas tran tup_p1_7 find v(tup) at=138.0n
meas tran ref_p1_8 find v(ref) at=142.0n
meas tran tdn_p1_8 find v(tdn) at=142.0n
meas tran tup_p1_8 find v(tup) at=142.0n
meas tran ref_p1_9 find v(ref) at=146.0n
meas tran tdn_p1_9 find v(tdn) at=146.0n
meas tran tup_p1_9 find v(tup) at=146.0n
let k_ref_p1 = max(max(abs(ref_p1_7 - ref0), abs(ref_p1_8 - ref0)), abs(ref_p1_9 - ref0))*1e3
let k0_ref_p1 = abs(ref_p1_0 - ref0)*1e3
let k_tdn_p1 = max(max(abs(tdn_p1_7 - dn0), abs(tdn_p1_8 - dn0)), abs(tdn_p1_9 - dn0))*1e3
let k0_tdn_p1 = abs(tdn_p1_0 - dn0)*1e3
let k_tup_p1 = max(max(abs(tup_p1_7 - up0), abs(tup_p1_8 - up0)), abs(tup_p1_9 - up0))*1e3
let k0_tup_p1 = abs(tup_p1_0 - up0)*1e3
meas tran iact_p1 avg i(vam) from=109n to=149n
let energy_p1_fj = iact_p1*vdd_pin*4e-9*1e15
echo "energy_p1_fj = $&energy_p1_fj"
* pair 2: decision times, 1 mV at edges 8 and 9, 5 mV at 10 and 11
meas tran c_p2_rise when v(clk)=$&half rise=1 td=193.8n
meas tran o_p2_rise when v(out)=$&half rise=1 td=193.8n
let decision_p2_rise_ps = (o_p2_rise - c_p2_rise)*1e12
echo "decision_p2_rise_ps = $&decision_p2_rise_ps"
meas tran c_p2_fall when v(clk)=$&half rise=1 td=197.8n
meas tran o_p2_fall when v(out)=$&half fall=1 td=197.8n
let decision_p2_fall_ps = (o_p2_fall - c_p2_fall)*1e12
echo "decision_p2_fall_ps = $&decision_p2_fall_ps"
meas tran c_p2_5mv_rise when v(clk)=$&half rise=1 td=201.8n
meas tran o_p2_5mv_rise when v(out)=$&half rise=1 td=201.8n
let decision_p2_5mv_rise_ps = (o_p2_5mv_rise - c_p2_5mv_rise)*1e12
echo "decision_p2_5mv_rise_ps = $&decision_p2_5mv_rise_ps"
meas tran c_p2_5mv_fall when v(clk)=$&half rise=1 td=205.8n
meas tran o_p2_5mv_fall when v(out)=$&half fall=1 td=205.8n
let decision_p2_5mv_fall_ps = (o_p2_5mv_fall - c_p2_5mv_fall)*1e12
echo "decision_p2_5mv_fall_ps = $&decision_p2_5mv_fall_ps"
* pair 2: OUT before each next edge; edge 0 is the first after the select change
meas tran s_p2_0 find v(out) at=165.7n
meas tran s_p2_1 find v(out) at=169.7n
meas tran s_p2_2 find v(out) at=173.7n
meas tran s_p2_3 find v(out) at=177.7n
meas tran s_p2_4 find v(out) at=181.7n
meas tran s_p2_5 find v(out) at=185.7n
meas tran s_p2_6 find v(out) at=189.7n
meas tran s_p2_7 find v(out) at=193.7n
meas tran s_p2_8 find v(out) at=197.7n
meas tran s_p2_9 find v(out) at=201.7n
meas tran s_p2_10 find v(out) at=205.7n
meas tran s_p2_11 find v(out) at=209.7n
let correct_p2 = (s_p2_0 gt $&half)*(s_p2_1 lt $&half)*(s_p2_2 gt $&half)*(s_p2_3 lt $&half)*(s_p2_4 gt $&half)*(s_p2_5 lt $&half)*(s_p2_6 gt $&half)*(s_p2_7 lt $&half)*(s_p2_8 gt $&half)*(s_p2_9 lt $&half)*(s_p2_10 gt $&half)*(s_p2_11 lt $&half)
echo "correct_p2 = $&correct_p2"
* pair 2: levels at edge 0 and at edges 7 to 9
meas tran ref_p2_0 find v(ref) at=162.0n
meas tran tdn_p2_0 find v(tdn) at=162.0n
meas tran tup_p2_0 find v(tup) at=162.0n
meas tran ref_p2_7 find v(ref) at=190.0n
meas tran tdn_p2_7 find v(tdn) at=190.0n
meas tran tup_p2_7 find v(tup) at=190.0n
meas tran ref_p2_8 find v(ref) at=194.0n
meas tran tdn_p2_8 find v(tdn) at=194.0n
meas tran tup_p2_8 find v(tup) at=194.0n
meas tran ref_p2_9 find v(ref) at=198.0n
meas tran tdn_p2_9 find v(tdn) at=198.0n
meas tran tup_p2_9 find v(tup) at=198.0n
let k_ref_p2 = max(max(abs(ref_p2_7 - ref0), abs(ref_p2_8 - ref0)), abs(ref_p2_9 - ref0))*1e3
let k0_ref_p2 = abs(ref_p2_0 - ref0)*1e3
let k_tdn_p2 = max(max(abs(tdn_p2_7 - dn0), abs(tdn_p2_8 - dn0)), abs(tdn_p2_9 - dn0))*1e3
let k0_tdn_p2 = abs(tdn_p2_0 - dn0)*1e3
let k_tup_p2 = max(max(abs(tup_p2_7 - up0), abs(tup_p2_8 - up0)), abs(tup_p2_9 - up0))*1e3
let k0_tup_p2 = abs(tup_p2_0 - up0)*1e3
meas tran iact_p2 avg i(vam) from=161n to=201n
let energy_p2_fj = iact_p2*vdd_pin*4e-9*1e15
echo "energy_p2_fj = $&energy_p2_fj"
* kick left at the next decision: clocked, idle, after a select change, after EN
let kick_vref_mv = k_ref_p0
let kick_vref_idle_mv = max(k_ref_p1, k_ref_p2)
let kick_vref_select_mv = max(k0_ref_p1, k0_ref_p2)
let kick_vref_en_mv = k0_ref_p0
let kick_tap_mv = max(k_tdn_p1, k_tup_p2)
let kick_tap_idle_mv = max(max(k_tdn_p0, k_tdn_p2), max(k_tup_p0, k_tup_p1))
let kick_tap_select_mv = max(max(k0_tdn_p1, k0_tup_p2), max(k0_tdn_p2, k0_tup_p1))
let kick_tap_en_mv = max(k0_tdn_p0, k0_tup_p0)
let energy_fj = energy_p0_fj
let correct = correct_p0*correct_p1*correct_p2
let decision_ps = max(decision_p0_rise_ps, decision_p0_fall_ps)
echo "kick_vref_mv = $&kick_vref_mv"
echo "kick_vref_idle_mv = $&kick_vref_idle_mv"
echo "kick_vref_select_mv = $&kick_vref_select_mv"
echo "kick_vref_en_mv = $&kick_vref_en_mv"
echo "kick_tap_mv = $&kick_tap_mv"
echo "kick_tap_idle_mv = $&kick_tap_idle_mv"
echo "kick_tap_select_mv = $&kick_tap_select_mv"
echo "kick_tap_en_mv = $&kick_tap_en_mv"
echo "energy_fj = $&energy_fj"
echo "correct = $&correct"
echo "decision_ps = $&decision_ps"
.endc
.end
