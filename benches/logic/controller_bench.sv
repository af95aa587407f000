// AlacrityRail controller bench
`timescale 1ps/1ps

module controller_bench;

  // Plant: typical unit currents at VOUT = 0.8 V (matching bench), the array's output conductance
  // of 1.34 times its current per volt (pmos_switch table, typical), 200 pF
  localparam real Vref = 0.8;
  localparam real CoarseUnit = 2.8e-3;
  localparam real FineUnit = CoarseUnit / 32.0;
  localparam real Cout = 200e-12;
  localparam real Conductance = 1.34;
  localparam real Window = 0.018;
  localparam real Emergency = 0.200;
  localparam real Pinned = 0.012;
  localparam int  TimeStep = 10;          // ps
  localparam int  AlertDecision = 400;    // ps, clock to OUT
  localparam int  StepDecision = 400;
  localparam int  DoneAfterOut = 50;
  localparam int  DoneReset = 100;
  localparam int  FineDecision = 800;

  logic        pd, aclk, fclk, alert_dn_out, alert_up_out, fine_out;
  logic [7:1]  step_out, step_done;
  logic        test_en;
  logic [3:0]  test_coarse;
  logic [5:0]  test_fine;
  logic [4:0]  test_select;
  logic [8:1]  coarse_on;
  logic [35:0] fine_on;
  logic [7:1]  step_upper, step_strobe;
  logic        step_en, sel_emg_up, sel_emg_dn, fine_sel_low, fine_sel_high;
  logic        alert_dn_en, alert_up_en, fine_en, fine_clk, frozen, test_decision;

  alacrityrail_controller dut (.*);

  int failures = 0;

  // Clocks: 500 MHz alert, 25 MHz fine
  initial aclk = 1'b0;
  always #1000 aclk = !aclk;
  initial fclk = 1'b0;
  always #20000 fclk = !fclk;

  // Output node: array current less the load on 200 pF
  real vout, load;
  int coarse_count, fine_count;
  assign coarse_count = $countones(coarse_on);
  assign fine_count = $countones(fine_on);
  real array;
  always #TimeStep begin
    array = (coarse_count * CoarseUnit + fine_count * FineUnit) * (1.0 + Conductance * (Vref - vout));
    vout = vout + (array - load) * TimeStep * 1e-12 / Cout;
  end

  // Alert comparators: latched at CLK_ALERT's rising edge
  logic dn_decision, up_decision;
  always @(posedge aclk) begin
    dn_decision = alert_dn_en && vout < Vref - (sel_emg_dn ? Emergency : Window);
    up_decision = alert_up_en && vout > Vref + (sel_emg_up ? Emergency : Window);
    #AlertDecision;
    alert_dn_out = dn_decision;
    alert_up_out = up_decision;
  end

  // Fine comparator on the controller's clock: OUT = 1 below the selected threshold
  logic fine_decision;
  always @(posedge fine_clk) begin
    fine_decision = fine_en && vout < (fine_sel_low ? Vref - Pinned : (fine_sel_high ? Vref + Pinned : Vref));
    #FineDecision;
    fine_out = fine_decision;
  end

  // Step comparators: lower taps -50 to -110 mV, upper +60 to +120 mV; DONE after OUT
  genvar k;
  generate
    for (k = 1; k <= 7; k++) begin : g_step
      localparam real LowerTap = Vref - 0.050 - 0.010 * (k - 1);
      localparam real UpperTap = Vref + 0.060 + 0.010 * (k - 1);
      logic below;
      always @(posedge step_strobe[k]) begin
        below = vout < (step_upper[k] ? UpperTap : LowerTap);
        #StepDecision;
        if (step_strobe[k] && step_en) begin
          step_out[k] = below;
          #DoneAfterOut;
          step_done[k] = 1'b1;
        end
      end
      always @(negedge step_strobe[k]) begin
        #DoneReset;
        step_done[k] = 1'b0;
      end
    end
  endgenerate

  // Coarse moves and the fine code at each, recorded as they happen
  int moves;
  int fine_after_move;
  int lower_tap_at_move;
  always @(coarse_count) begin
    if (!test_en && !pd) begin
      moves++;
      #1;
      fine_after_move = fine_count;
      $display("  %0t ps: coarse %0d, fine %0d, VOUT %.1f mV from VREF", $time, coarse_count, fine_count,
               1e3 * (vout - Vref));
    end
  end

  // Last decision of each step comparator, taken at its DONE
  logic [7:1] step_answer;
  always @(posedge step_done[1]) step_answer[1] = step_out[1];
  always @(posedge step_done[2]) step_answer[2] = step_out[2];
  always @(posedge step_done[3]) step_answer[3] = step_out[3];
  always @(posedge step_done[4]) step_answer[4] = step_out[4];
  always @(posedge step_done[5]) step_answer[5] = step_out[5];
  always @(posedge step_done[6]) step_answer[6] = step_out[6];
  always @(posedge step_done[7]) step_answer[7] = step_out[7];

  logic alert_at_move;
  always @(coarse_on) alert_at_move = alert_dn_out;

  task automatic check(input string name, input logic ok);
    if (ok) $display("  pass: %s", name);
    else begin
      $display("  FAIL: %s", name);
      failures++;
    end
  endtask

  // Preload through test mode and release, as a tester does
  task automatic preload(input int coarse, input int fine, input real start, input real current);
    test_coarse = 4'(coarse);
    test_fine = 6'(fine);
    test_select = 5'd31;
    pd = 1'b0;
    #100;
    test_en = 1'b1;
    vout = start;
    load = current;
    #20000;
    test_en = 1'b0;
    moves = 0;
  endtask

  // Pinned at 36 with the alert armed and VOUT between the window and the boundary unit's lower
  // tap: exactly one unit lands, forced, and the fine code restarts at 18
  task automatic case_pinned_carry;
    real tap;
    int  coarse_before;
    $display("case pinned_carry: coarse 3, fine 36, VOUT 30 mV low, 40 uA more load than the array");
    preload(3, 36, Vref - 0.030, (3 * CoarseUnit + 36 * FineUnit) * (1.0 + Conductance * 0.030) + 40e-6);
    coarse_before = 3;
    tap = Vref - 0.050 - 0.010 * 3;
    fork
      wait (moves > 0);
      #400000;
    join_any
    disable fork;
    #10;
    check("a unit landed within 400 ns", moves > 0);
    check("VOUT was between the unit's lower tap and the window when it landed",
          vout > tap && vout < Vref - Window);
    check("the fine code restarted at 18 when the unit landed", fine_after_move == 18);
    check("the alert had armed the burst", alert_at_move);
    check("the step was forced: unit 4's comparator decided, above its lower tap", step_answer[4] == 1'b0);
    #20000;
    check("exactly one unit landed", moves == 1 && coarse_count == coarse_before + 1);
  endtask

  // Tracking on CLK_FINE at coarse code 2: each sample's decision moves the code one alert period
  // after that sample, not half a fine period later
  localparam int StateTrack = 3;   // the controller's Track state
  task automatic case_tracking_read;
    int  samples, followed, earlier;
    logic below;
    $display("case tracking_read: coarse 2, fine 18, the load half a fine unit above the code");
    preload(2, 18, Vref, 2 * CoarseUnit + 18.5 * FineUnit);
    samples = 0;
    followed = 0;
    fork
      begin
        while (samples < 3) begin
          @(posedge fine_clk);
          if (dut.state == StateTrack && !dut.track_fast && !fine_sel_low && !fine_sel_high) begin
            below = vout < Vref;
            earlier = fine_count;
            #3000;
            samples++;
            if (fine_count == earlier + (below ? 1 : -1)) followed++;
            $display("  %0t ps: sample %s VREF, fine %0d to %0d 3 ns later", $time - 3000,
                     below ? "below" : "above", earlier, fine_count);
          end
        end
      end
      #600000;
    join_any
    disable fork;
    check("three tracking samples on CLK_FINE within 600 ns", samples == 3);
    check("the code followed each sample's own decision within 3 ns", followed == samples && samples > 0);
  endtask

  // An alert while frozen: FINE_EN rises at the next alert edge, the fine comparator samples at the one
  // after (2 ns later, its bias kept ready) and the code follows that decision at the next
  task automatic case_wake_read;
    time alert_sample, enable_rise, clock_rise, code_change;
    int  earlier;
    logic frozen_seen;
    $display("case wake_read: frozen near 1 mA at coarse 0, then 0.4 mA more load");
    preload(0, 12, Vref, 12.4 * FineUnit);
    frozen_seen = 1'b0;
    fork
      wait (frozen);
      #2000000;
    join_any
    disable fork;
    frozen_seen = frozen;
    check("frozen within 2 us", frozen_seen);
    #20000;
    load = load + 0.4e-3;
    alert_sample = 0;
    fork
      begin
        while (alert_sample == 0) begin
          @(posedge aclk);
          if (frozen && vout < Vref - (sel_emg_dn ? Emergency : Window)) alert_sample = $time;
        end
        @(posedge fine_en);
        enable_rise = $time;
        @(posedge fine_clk);
        clock_rise = $time;
        earlier = fine_count;
        @(fine_count);
        code_change = $time;
      end
      #1000000;
    join_any
    disable fork;
    $display("  alert sample %0t ps; FINE_EN +%0d ps, fine clock +%0d ps, code %0d to %0d at +%0d ps",
             alert_sample, enable_rise - alert_sample, clock_rise - alert_sample, earlier, fine_count,
             code_change - alert_sample);
    check("the fine comparator sampled two alert edges after the alert's sample",
          alert_sample > 0 && clock_rise - alert_sample <= 4100);
    check("FINE_EN rose at least 1.9 ns before that sample", clock_rise - enable_rise >= 1900);
    check("the code followed that decision one alert period later",
          code_change - clock_rise <= 2100 && fine_count > earlier);
  endtask

  // Released at the 1 mA code 60 mV low: unit 1 is added, then removed again; after the move back
  // both sides of the alert read their emergency thresholds, and unit 1 stays out
  task automatic case_move_back;
    int  back_moves;
    logic emergency_after;
    $display("case move_back: coarse 0, fine 13, VOUT 60 mV low, the load the code carries there");
    preload(0, 13, Vref - 0.060, 13.0 * FineUnit * (1.0 + Conductance * 0.060));
    fork
      wait (moves >= 2);
      #600000;
    join_any
    disable fork;
    check("unit 1 was added and removed again", moves == 2 && coarse_count == 0);
    @(posedge aclk);
    #10;
    emergency_after = sel_emg_dn && sel_emg_up;
    check("after the move back both alerts read their emergency thresholds", emergency_after);
    fork
      wait (frozen);
      #1000000;
    join_any
    disable fork;
    check("frozen within 1 us of the move back, with no other move", frozen && moves == 2);
  endtask

  // Load ramp in 1 ns steps
  task automatic ramp_load(input real target, input int nanoseconds);
    real start;
    start = load;
    for (int i = 1; i <= nanoseconds; i++) begin
      #1000;
      load = start + (target - start) * i / nanoseconds;
    end
  endtask

  // Frozen at 3.5 mA (coarse 1), released to 1 mA in 50 ns, and gap_ns later 1 to 10 mA in
  // 50 ns: after a removal the lower alert reads its window threshold, during the acquisition after
  // it too, so the step is caught there, and the bursts add more units than the release removed
  task automatic case_release_step(input int gap_ns);
    time release_end, first_in, third_in;
    real least, at_first;
    int  removed, added;
    logic window_at_step;
    $display("case release_step, %0d ns: coarse 1, fine 9, the load 3.5 mA", gap_ns);
    preload(1, 9, Vref, 3.5e-3);
    fork
      wait (frozen);
      #1000000;
    join_any
    disable fork;
    check("frozen at 3.5 mA within 1 us", frozen);
    #20000;
    moves = 0;
    ramp_load(1.0e-3, 50);
    release_end = $time;
    #(gap_ns * 1000);
    removed = moves;
    $display("  %0d moves in the release and the %0d ns after it, coarse %0d", removed, gap_ns, coarse_count);
    check("the release removed unit 1", coarse_count == 0);
    window_at_step = !sel_emg_dn && !sel_emg_up;
    check($sformatf("%0d ns after the release both alerts read their window thresholds", gap_ns), window_at_step);
    moves = 0;
    least = vout;
    at_first = 0.0;
    fork
      ramp_load(10.0e-3, 50);
      begin
        wait (coarse_count > 0);
        at_first = vout;
        first_in = $time;
        wait (coarse_count >= 3);
        third_in = $time;
      end
      forever begin
        #TimeStep;
        if (vout < least) least = vout;
      end
    join_any
    #100000;
    disable fork;
    added = coarse_count;
    $display("  first unit in with VOUT %.1f mV from VREF, least %.1f mV, coarse %0d", 1e3 * (at_first - Vref),
             1e3 * (least - Vref), coarse_count);
    check("the step was caught at the window: the first unit came in above the emergency threshold",
          at_first > Vref - Emergency);
    check("the bursts added three units, more than the release removed", added >= 3);
    // carries add a unit about every 45 ns; bursts past the boundary taps are faster
    check("the third unit came within 40 ns of the first, by bursts rather than carries",
          added >= 3 && third_in - first_in <= 40000);
    check("VOUT stayed within 130 mV of VREF", least > Vref - 0.130);
  endtask

  // Coarse 1 forced at 1 mA from 160 mV below VREF, so that VOUT is about 180 mV above VREF at the
  // release, as a release from 10 mA leaves it at slow_cold: unit 1 is removed at once, and in the
  // acquisition after that removal to coarse code 0 the fine code runs down to 0 while VOUT comes
  // down. The integrator stays at 6 or above, so the first code above 0 once VOUT falls below VREF
  // is at least the floor plus the proportional term (14), and VOUT's swing below VREF stays well
  // inside unit 1's lower tap, with no unit back
  task automatic case_release_floor;
    int  first_up, added_back;
    real least;
    $display("case release_floor: coarse 1, fine 18, VOUT about 180 mV high, the load 1 mA");
    preload(1, 18, Vref - 0.160, 1.0e-3);
    wait (coarse_count == 0);
    wait (fine_count == 0);
    least = vout;
    first_up = -1;
    added_back = 0;
    fork
      begin
        wait (fine_count > 0);
        first_up = fine_count;
        #100000;
      end
      forever begin
        #TimeStep;
        if (vout < least) least = vout;
        if (coarse_count > 0) added_back = 1;
      end
      #400000;
    join_any
    disable fork;
    $display("  first fine code above 0: %0d, least VOUT %.1f mV from VREF", first_up, 1e3 * (least - Vref));
    check("the first fine code above 0 after the removal is at least 14", first_up >= 14);
    check("VOUT's swing below VREF stays within 30 mV, 20 mV inside unit 1's lower tap", least > Vref - 0.030);
    check("no unit came back in the removal's acquisition", !added_back);
  endtask

  // At coarse code 0 the output integrates the code. The duty count begins with its pair centred on
  // the tracking cycle; VOUT kicked 40 mV above VREF then: the alert ends it at once, before its first
  // reversal. Then 1.5 fine units more load as
  // the count runs: the next eight decisions are all below VREF, so the pair moves up a unit and the
  // count restarts; the loop freezes again with VOUT near VREF.
  localparam int StateDuty = 4;   // the controller's Duty state
  task automatic case_duty_light;
    time kicked;
    int  low_before;
    logic left_duty, restarted;
    $display("case duty_light: coarse 0, fine 12, the load 12.4 fine units");
    preload(0, 12, Vref, 12.4 * FineUnit);
    fork
      wait (dut.state == StateDuty && !dut.duty_counting);
      #1000000;
    join_any
    disable fork;
    check("the duty count began within 1 us", dut.state == StateDuty);
    $display("  duty count began at %0t ps, pair %0d and %0d", $time, dut.dither_low, dut.dither_low + 2);
    check("the pair straddles the load: its middle within a unit of 12.4",
          dut.dither_low + 1 >= 12 && dut.dither_low + 1 <= 13);
    vout = Vref + 0.040;
    kicked = $time;
    left_duty = 1'b0;
    fork
      wait (dut.state != StateDuty);
      #6000;
    join_any
    disable fork;
    left_duty = dut.state != StateDuty;
    if (left_duty) $display("  VOUT kicked 40 mV above VREF at %0t ps; left the duty count %0t ps later", kicked,
                            $time - kicked);
    else $display("  VOUT kicked 40 mV above VREF at %0t ps; still in the duty count 6 ns later", kicked);
    check("an alert before the count's first reversal ended it within 6 ns", left_duty);
    fork
      wait (dut.state == StateDuty && dut.duty_counting);
      #1000000;
    join_any
    disable fork;
    check("the count ran again within 1 us", dut.state == StateDuty && dut.duty_counting);
    low_before = dut.dither_low;
    load = load + 1.5 * FineUnit;
    restarted = 1'b0;
    fork
      wait (dut.state == StateDuty && !dut.duty_counting);
      #48000;
    join_any
    disable fork;
    restarted = dut.state == StateDuty && !dut.duty_counting && dut.dither_low == low_before + 1;
    $display("  1.5 units more load, pair %0d; at %0t ps the count is %0s, pair %0d", low_before, $time,
             restarted ? "restarted" : "running", dut.dither_low);
    check("eight equal decisions in the count moved the pair up a unit and restarted it", restarted);
    fork
      wait (frozen);
      #2000000;
    join_any
    disable fork;
    $display("  frozen %0d at %0t ps, VOUT %.1f mV from VREF", frozen, $time, 1e3 * (vout - Vref));
    check("frozen again within 2 us, VOUT within 10 mV of VREF", frozen && vout > Vref - 0.010 && vout < Vref + 0.010);
  endtask

  initial begin
    pd = 1'b1;
    test_en = 1'b0;
    test_coarse = 4'd0;
    test_fine = 6'd0;
    test_select = 5'd31;
    alert_dn_out = 1'b0;
    alert_up_out = 1'b0;
    fine_out = 1'b0;
    step_out = 7'd0;
    step_done = 7'd0;
    step_answer = 7'bx;
    vout = 0.0;
    load = 0.0;
    moves = 0;
    #10000;

    case_pinned_carry();
    case_tracking_read();
    case_wake_read();
    case_move_back();
    case_duty_light();
    case_release_floor();
    case_release_step(100);
    case_release_step(30);

    $display("logic.failures = %0d", failures);
    if (failures != 0) $fatal(1, "controller bench failed");
    $finish;
  end

endmodule
