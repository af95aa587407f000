// AlacrityRail controller
`timescale 1ps/1ps
`include "alacrityrail_delays.sv"

module alacrityrail_controller (
  input  logic        pd,
  input  logic        aclk,
  input  logic        fclk,
  input  logic        alert_dn_out,
  input  logic        alert_up_out,
  input  logic        fine_out,
  input  logic [7:1]  step_out,
  input  logic [7:1]  step_done,
  input  logic        test_en,
  input  logic [3:0]  test_coarse,
  input  logic [5:0]  test_fine,
  input  logic [4:0]  test_select,
  output logic [8:1]  coarse_on,
  output logic [35:0] fine_on,
  output logic        step_en,
  output logic [7:1]  step_upper,
  output logic        sel_emg_up,
  output logic        sel_emg_dn,
  output logic        fine_sel_low,
  output logic        fine_sel_high,
  output logic        alert_dn_en,
  output logic        alert_up_en,
  output logic        fine_en,
  output logic        fine_clk,
  output logic [7:1]  step_strobe,
  output logic        frozen,
  output logic        test_decision
`ifdef ALACRITYRAIL_COSIM
  ,
  // The cosimulation runs the delay cells as transistors at each corner: each path leaves here,
  // passes the cells in the SPICE top and comes back. Order: launch right, launch left, Delay2, gap, strobe.
  output logic [4:0]  chain_in,
  input  logic [4:0]  chain_out,
  // each unit's DONE after its code clock's delay cell, which sits on the DONE net in the top
  input  logic [7:1]  done_clock_in
`endif
);

  // Test-mode selects. 17 and 18 read the alert's emergency thresholds (dn on EMG_DN, up on EMG_UP),
  // 19 and 20 the fine comparator's pinned thresholds (FINE_DN below VREF, FINE_UP above it).
  localparam logic [4:0] SelectDn = 5'd0, SelectUp = 5'd1, SelectFine = 5'd2;
  localparam logic [4:0] SelectEmergencyDn = 5'd17, SelectEmergencyUp = 5'd18;
  localparam logic [4:0] SelectPinnedLow = 5'd19, SelectPinnedHigh = 5'd20;

  // Fine loop states
  typedef enum logic [2:0] {
    Startup,   // 16 alert cycles after power-down
    Wake,      // fine ramp from 18, bursts masked
    Acquire,   // 24 decisions on CLK_ALERT / 2 after a coarse move
    Track,     // one unit a decision
    Duty,      // 16 one-unit decisions on CLK_ALERT / 2 before a freeze
    Frozen     // fine comparator off, code dithered
  } state_t;

  localparam logic [5:0] FineMid = 6'd18, FineTop = 6'd36;
  localparam int AcquireDecisions = 24;
  localparam int DutyDecisions = 16;
  localparam int PinnedFreeze = 8;
  localparam int WakeStill = 16;      // fast decisions with no new lower threshold before a wake carry
  localparam int WakeGrow = 4;        // units added when VOUT stalls below every lower threshold
  localparam int WakeSlow = 4;        // decisions with no threshold crossed before one unit more
  localparam int DutyShift = 8;       // equal decisions that move the dither pair before its first reversal
  localparam logic [5:0] DutySpan = 6'd2;  // the duty is counted between n and n + 2
  localparam logic [3:0] LightCount = 4'd0;  // units left on up to which a move back puts both alerts on emergency
  localparam int HoldAfterMove = 3;   // decisions in a move's own direction ignored after it
  localparam logic [3:0] AcquireStep = 4'd8, WakeFromFreezeStep = 4'd2;
  // at coarse code 0 the output integrates the code: after a move there the integrator's step
  // stays at 2 and a proportional term of 8 carries VOUT back; tracking there has a term of 3
  localparam logic [3:0] AcquireStepCode0 = 4'd2;
  localparam logic signed [7:0] AcquireProportional = 8'sd4, AcquireProportionalCode0 = 8'sd8;
  localparam logic signed [7:0] TrackProportionalCode0 = 8'sd3;
  // in the acquisition after a removal that lands at coarse code 0 the integrator stays at 6 or
  // above, below each corner's 1 mA code (8 at fast_hot), so that it does not wind down to 0 while
  // VOUT comes down from a release, and VOUT's swing below VREF stays inside unit 1's lower tap
  localparam logic [5:0] RemovalFloorCode0 = 6'd6;

  // Test-mode codes, clamped
  logic [3:0] forced_coarse;
  logic [5:0] forced_fine;
  assign forced_coarse = (test_coarse > 4'd8) ? 4'd8 : test_coarse;
  assign forced_fine = (test_fine > FineTop) ? FineTop : test_fine;

  // Coarse code, written by the shift register alone
  logic [8:1] code_bits;
  logic [9:0] code;
  assign code = {1'b0, code_bits, 1'b1};

  logic [3:0] count, seen_count;
  logic [8:1] seen_bits;
  always_comb begin
    count = 4'd0;
    seen_count = 4'd0;
    for (int i = 1; i <= 8; i++) begin
      count = count + {3'd0, code_bits[i]};
      seen_count = seen_count + {3'd0, seen_bits[i]};
    end
  end

  // Boundary units: right adds the first unit off, left removes the last unit on
  logic [8:1] right_unit, left_unit;
  always_comb begin
    for (int i = 1; i <= 8; i++) begin
      right_unit[i] = code[i-1] && !code[i];
      left_unit[i] = code[i] && !code[i+1];
    end
  end

  // Fine-loop registers that the asynchronous part reads
  state_t     state;
  logic       carry_armed, borrow_armed, carry_launch, borrow_launch;
  logic [3:0] settle_base;
  logic       settle_known, settle_right_held, settle_reversed;

  // A coarse move is seen at once: the fine code restarts at 18 when the bit changes, and the
  // fine loop takes the move at its next clock
  logic moved;
  assign moved = code_bits != seen_bits;

  logic started, masked;
  assign started = state != Startup;
  assign masked = state == Wake;

  // Settling direction: set by the first move after a freeze or a tracking phase, until the
  // acquisition after the last move ends. After an adding move the upper side of the alert reads
  // its emergency threshold meanwhile, so that the overshoot of the fine restart does not undo the
  // move; after a removal the lower side stays on its window, so that a step during the settling
  // is caught there, and the added unit's own step comparator, on its lower tap, keeps the
  // restart's swing from undoing the removal. After a move against the settling direction (a
  // carry, a borrow or a burst past the emergency threshold) that leaves no coarse unit on, both
  // sides read their emergency thresholds, so that the unit just moved cannot come straight back.
  // With units on the load may still be ramping, and the window must catch it (a borrow after an
  // over-eager first burst on the 1 to 10 mA step).
  logic settle_right, settle_left, settle_both;
  always_comb begin
    settle_right = 1'b0;
    settle_left = 1'b0;
    settle_both = 1'b0;
    if (!test_en && (state == Acquire || state == Track || state == Duty || state == Frozen)) begin
      if (settle_known) begin
        settle_right = settle_right_held;
        settle_left = !settle_right_held;
        settle_both = settle_reversed;
      end else begin
        settle_right = count > settle_base;
        settle_left = count < settle_base;
      end
    end
  end

  // Alert arming straight from the latches
  logic alert_running, alert_right, alert_left;
  assign alert_running = started && !test_en && !masked;
  assign alert_right = alert_running && alert_dn_out;
  assign alert_left = alert_running && alert_up_out;

  // Delay paths
  logic launch_right_in, launch_left_in, delay2_in, gap_in, strobe_in;
  logic launch_right_out, launch_left_out, delay2_out, gap_out, strobe_out;

`ifdef ALACRITYRAIL_COSIM
  assign chain_in = {launch_right_in, launch_left_in, delay2_in, gap_in, strobe_in};
  assign {launch_right_out, launch_left_out, delay2_out, gap_out, strobe_out} = chain_out;
`else
  delay_launch u_launch_right (.a(launch_right_in), .y(launch_right_out));
  delay_launch u_launch_left (.a(launch_left_in), .y(launch_left_out));
  delay_delay2 u_delay2 (.a(delay2_in), .y(delay2_out));
  delay_gap u_gap (.a(gap_in), .y(gap_out));
  delay_strobe u_strobe (.a(strobe_in), .y(strobe_out));
`endif

  // Code clocks: each unit's DONE through a delay cell, so that OUT, which settles before DONE,
  // has passed the code logic before the unit's flops are clocked
  logic [7:1] done_clock;
`ifdef ALACRITYRAIL_COSIM
  assign done_clock = done_clock_in;
`else
  genvar d;
  generate
    for (d = 1; d <= 7; d++) begin : g_done
      delay_done u_done (.a(step_done[d]), .y(done_clock[d]));
    end
  endgenerate
`endif

  // Launch: the alert's burst, a carry or a borrow through the same cells. Each launch rises
  // after its delay and falls with its cause, so a burst ends as soon as the arm drops.
  logic carry_now, borrow_now;
  assign carry_now = carry_launch && !moved;
  assign borrow_now = borrow_launch && !moved;
  assign launch_right_in = alert_right || carry_now;
  assign launch_left_in = alert_left || borrow_now;

  logic want_right, want_left;
  logic [7:1] halted;
  logic [8:1] halted_full;
  assign halted_full = {1'b0, halted};
  assign want_right = launch_right_out && (alert_right || carry_now) && count < 4'd8
                    && !(|(right_unit & halted_full));
  assign want_left = launch_left_out && (alert_left || borrow_now) && count > 4'd0
                   && !(|(left_unit & halted_full)) && !want_right;

  // Forced boundary step: the fine code is pinned, so the alert's (or the pinned threshold's)
  // decision stands as this step's; the step after it reads its own tap again
  logic force_right, force_left;
  assign force_right = carry_armed && !moved;
  assign force_left = borrow_armed && !moved;

  // Step spacing: every move flips the code's parity; a step may start once the flip has
  // passed Delay2 (adding) or the gap (removing)
  logic parity, ready_right, ready_left;
  assign parity = ^code_bits;
  assign delay2_in = parity;
  assign gap_in = parity;
  assign ready_right = parity == delay2_out;
  assign ready_left = parity == gap_out;

  // Strobe of the boundary unit's comparator. It falls with the delayed DONE, when the unit's
  // flops take the decision, or with the arm; holding it until then keeps DONE high for longer
  // than the delay cell, which would swallow a shorter pulse.
  logic [8:1] target;
  logic       strobe_request;
  assign target = want_right ? right_unit : (want_left ? left_unit : 8'd0);
  assign strobe_request = ((want_right && ready_right) || (want_left && ready_left)) && !(|done_clock);
  assign strobe_in = strobe_request;

  logic [8:1] burst_strobe;
  assign burst_strobe = {8{strobe_out && strobe_request}} & target;

  // Control units 1 to 7: act on their own delayed DONE while they are the burst's boundary.
  // A unit that is off reads its lower tap and is added below it; one that is on reads its
  // upper tap and is removed above it (OUT = 0). A disagreeing step halts its unit until the
  // next alert decision.
  // The rise of PD clears the code and a rise of TEST_EN with PD low loads the forced code;
  // with TEST_EN already high when PD falls, the code stays cleared (README, "Control law", R13)
  logic       code_hold;
  logic [8:1] code_load;
  assign code_hold = pd || test_en;
  always_comb begin
    for (int i = 1; i <= 8; i++) code_load[i] = !pd && forced_coarse >= 4'(i);
  end

  logic [7:1] halt_toggle, halt_seen;
  genvar k;
  generate
    for (k = 1; k <= 7; k++) begin : g_unit
      logic owner, adding, agree;
      assign owner = target[k] && !test_en;
      assign adding = !code_bits[k];
      assign agree = adding ? (step_out[k] || force_right) : !(step_out[k] && !force_left);

      always_ff @(posedge done_clock[k] or posedge code_hold) begin
        if (code_hold) code_bits[k] <= code_load[k];
        else if (owner && agree) code_bits[k] <= adding;
      end

      always_ff @(posedge done_clock[k] or posedge pd) begin
        if (pd) halt_toggle[k] <= 1'b0;
        else if (owner && !agree) halt_toggle[k] <= !halt_toggle[k];
      end
    end
  endgenerate
  assign halted = halt_toggle ^ halt_seen;

  // Each alert decision (valid by CLK_ALERT's falling edge) releases the halted units
  always_ff @(negedge aclk or posedge pd) begin
    if (pd) halt_seen <= 7'd0;
    else halt_seen <= halt_toggle;
  end

  // Unit 8 has no comparator: it moves on the alert alone, one strobe delay after its turn
  logic unit8_event;
  assign unit8_event = burst_strobe[8];
  always_ff @(posedge unit8_event or posedge code_hold) begin
    if (code_hold) code_bits[8] <= code_load[8];
    else code_bits[8] <= !code_bits[8];
  end

  // Fine loop, on CLK_ALERT
  logic [4:0] startup_count;
  logic       fclk_sync, fclk_slow, fine_clock, fine_clock_fast, fine_clock_run, fine_warm, fine_ready;
  logic [5:0] integrator, dither_low, track_previous;
  logic [3:0] step_size;
  logic       step_same;
  logic [1:0] last_decision;     // 0 none, 1 below VREF, 2 above VREF
  logic [4:0] decision_count, duty_ones;
  logic [1:0] reversals;
  logic [3:0] pinned_count, dither_ones, wake_peak;
  logic       pinned_turn, pinned_quiet, alert_fired;
  logic [2:0] dither_slot;
  logic       dither_phase, track_fast;
  logic [4:0] wake_still;
  logic [1:0] hold_dir;          // 0 none, 1 after an adding move, 2 after a removing one
  logic [2:0] hold_count;
  logic       pinned_inside, duty_counting;
  logic [3:0] duty_same;
  logic       acquire_code0;     // acquisition after a move to coarse code 0
  logic       acquire_floor;     // acquisition after a removal that landed at coarse code 0
  logic [5:0] track_turn;        // integrator at the last tracking reversal

  // The fine comparator is clocked from the first CLK_ALERT edge at least half a period after its
  // enable rises, 2 ns after it when the enable rises with the state (its bias is kept ready)
  always_ff @(negedge aclk or posedge pd) begin
    if (pd) fine_ready <= 1'b0;
    else fine_ready <= fine_en;
  end
  assign fine_warm = fine_ready && fine_en;

  always_comb begin
    fine_clock_fast = 1'b1;
    fine_clock_run = 1'b0;
    if (test_en) begin
      fine_clock_run = test_select == SelectFine || test_select == SelectPinnedLow
                       || test_select == SelectPinnedHigh;
    end else begin
      case (state)
        Wake: fine_clock_run = !carry_launch;
        Acquire, Duty: fine_clock_run = 1'b1;
        Track: begin
          fine_clock_run = 1'b1;
          fine_clock_fast = track_fast;
        end
        default: ;
      endcase
    end
  end

  // Clock of the fine comparator, from one register so that it has no runt pulse: CLK_ALERT / 2,
  // or in tracking one CLK_ALERT period after each synchronised CLK_FINE rise. Its decision is
  // read on the CLK_ALERT edge where it falls, one alert period after its sample.
  logic fine_clock_next, decide;
  always_comb begin
    if (!fine_clock_run || !fine_warm) fine_clock_next = 1'b0;
    else if (fine_clock_fast) fine_clock_next = !fine_clock;
    else fine_clock_next = fclk_sync && !fclk_slow;
  end
  assign decide = fine_clock && !fine_clock_next;

  logic fine_below;
  assign fine_below = fine_out;

  // Thresholds that VOUT is above, from the comparators idle in wake (step lower taps, V_DN)
  logic [3:0] wake_level;
  always_comb begin
    wake_level = {3'd0, !alert_dn_out};
    for (int i = 1; i <= 7; i++) wake_level = wake_level + {3'd0, !step_out[i]};
  end

  function automatic logic [5:0] clamp_code(input logic signed [7:0] value);
    if (value < 8'sd0) return 6'd0;
    if (value > 8'sd36) return FineTop;
    return value[5:0];
  endfunction

  logic signed [7:0] integrator_signed;
  assign integrator_signed = $signed({2'b00, integrator});

  // Decision of the integrator in acquisition and tracking
  logic              reversed, at_top, at_bottom;
  logic [3:0]        acquire_size;
  logic signed [7:0] move_size;
  logic [5:0]        integrator_next;
  logic [4:0]        duty_total;
  logic [5:0]        pair_low;
  logic [6:0]        pair_middle;
  always_comb begin
    reversed = last_decision != 2'd0 && (last_decision == 2'd1) != fine_below;
    acquire_size = (reversed && step_size > 4'd1 && !acquire_code0) ? step_size >> 1 : step_size;
    move_size = (state == Acquire) ? $signed({4'd0, acquire_size}) : 8'sd1;
    integrator_next = clamp_code(fine_below ? integrator_signed + move_size : integrator_signed - move_size);
    if (state == Acquire && acquire_floor && integrator_next < RemovalFloorCode0) integrator_next = RemovalFloorCode0;
    at_top = integrator == FineTop && fine_below;
    at_bottom = integrator == 6'd0 && !fine_below;
    duty_total = duty_ones + {4'd0, fine_below};
    // the dither pair's lower code: the lower of the last two tracking codes, with n + 2 in range
    pair_low = (integrator < track_previous) ? integrator : track_previous;
    // at coarse code 0 the pair is centred on the middle of the last cycle's turning points
    pair_middle = 7'({1'b0, track_turn} + {1'b0, integrator} + 7'd1) >> 1;
    if (count == 4'd0) pair_low = (pair_middle == 7'd0) ? 6'd0 : 6'(pair_middle - 7'd1);
    if (pair_low > FineTop - DutySpan) pair_low = FineTop - DutySpan;
  end

  logic alert_now;
  assign alert_now = alert_dn_out || alert_up_out;

  // At coarse code 0, a run of DutyShift equal decisions while the duty is counted (not at the
  // bottom, where the bleeder alone pulls VOUT back)
  logic duty_restart;
  assign duty_restart = state == Duty && duty_counting && count == 4'd0 && !reversed
                        && duty_same == 4'(DutyShift - 1) && (fine_below || dither_low != 6'd0);

  always_ff @(posedge aclk or posedge pd) begin
    if (pd) begin
      state <= Startup;
      startup_count <= 5'd0;
      seen_bits <= 8'd0;
      fclk_sync <= 1'b0;
      fclk_slow <= 1'b0;
      fine_clock <= 1'b0;
      integrator <= FineMid;
      step_size <= 4'd1;
      step_same <= 1'b0;
      last_decision <= 2'd0;
      decision_count <= 5'd0;
      reversals <= 2'd0;
      pinned_count <= 4'd0;
      pinned_turn <= 1'b0;
      pinned_quiet <= 1'b1;
      carry_armed <= 1'b0;
      borrow_armed <= 1'b0;
      carry_launch <= 1'b0;
      borrow_launch <= 1'b0;
      fine_sel_low <= 1'b0;
      fine_sel_high <= 1'b0;
      alert_fired <= 1'b0;
      duty_ones <= 5'd0;
      dither_low <= FineMid;
      dither_ones <= 4'd0;
      dither_slot <= 3'd0;
      dither_phase <= 1'b0;
      track_previous <= FineMid;
      track_fast <= 1'b0;
      settle_base <= 4'd0;
      settle_known <= 1'b0;
      settle_reversed <= 1'b0;
      settle_right_held <= 1'b0;
      wake_peak <= 4'd0;
      wake_still <= 5'd0;
      hold_dir <= 2'd0;
      hold_count <= 3'd0;
      pinned_inside <= 1'b0;
      duty_counting <= 1'b0;
      duty_same <= 4'd0;
      acquire_code0 <= 1'b0;
      acquire_floor <= 1'b0;
      track_turn <= FineMid;
    end else begin
      fclk_sync <= fclk;
      fclk_slow <= fclk_sync;
      fine_clock <= fine_clock_next;
      seen_bits <= code_bits;
      if (alert_now) alert_fired <= 1'b1;
      if (pinned_count == 4'd0) pinned_quiet <= 1'b1;
      else if (alert_now || carry_launch || borrow_launch) pinned_quiet <= 1'b0;

      if (test_en) begin
        // Release into tracking at step 1 from the forced codes, as from a freeze; at coarse
        // code 0 on the fast clock
        state <= Track;
        startup_count <= 5'd16;
        integrator <= forced_fine;
        track_previous <= forced_fine;
        step_size <= 4'd1;
        last_decision <= 2'd0;
        reversals <= 2'd0;
        pinned_count <= 4'd0;
        pinned_turn <= 1'b0;
        carry_armed <= 1'b0;
        borrow_armed <= 1'b0;
        carry_launch <= 1'b0;
        borrow_launch <= 1'b0;
        fine_sel_low <= test_select == SelectPinnedLow;
        fine_sel_high <= test_select == SelectPinnedHigh;
        settle_base <= forced_coarse;
        settle_known <= 1'b0;
        settle_reversed <= 1'b0;
        track_fast <= forced_coarse == 4'd0;
        acquire_code0 <= 1'b0;
        acquire_floor <= 1'b0;
      end else if (state == Startup) begin
        startup_count <= startup_count + 5'd1;
        if (startup_count == 5'd15) begin
          state <= Wake;
          integrator <= FineMid;
          step_size <= 4'd1;
          step_same <= 1'b0;
          last_decision <= 2'd0;
          wake_peak <= 4'd0;
          wake_still <= 5'd0;
        end
      end else if (moved) begin
        // A coarse move: restart at mid-scale. The clock is pulled low, so that the next
        // decision is taken after the move.
        integrator <= FineMid;
        last_decision <= 2'd0;
        decision_count <= 5'd0;
        pinned_count <= 4'd0;
        pinned_turn <= 1'b0;
        carry_armed <= 1'b0;
        borrow_armed <= 1'b0;
        carry_launch <= 1'b0;
        borrow_launch <= 1'b0;
        fine_sel_low <= 1'b0;
        fine_sel_high <= 1'b0;
        fine_clock <= 1'b0;
        if (state == Wake) begin
          step_size <= 4'd1;
          step_same <= 1'b0;
          wake_still <= 5'd0;
          settle_base <= count;
        end else begin
          state <= Acquire;
          step_size <= (count == 4'd0) ? AcquireStepCode0 : AcquireStep;
          acquire_code0 <= count == 4'd0;
          acquire_floor <= count == 4'd0 && seen_count > 4'd0;
          hold_dir <= (count > seen_count) ? 2'd1 : 2'd2;
          hold_count <= 3'd0;
          pinned_inside <= 1'b0;
          if (!settle_known) begin
            settle_known <= 1'b1;
            settle_right_held <= count > settle_base;
          end else if (settle_right_held != (count > seen_count) && count <= LightCount) begin
            settle_reversed <= 1'b1;
          end
        end
      end else begin
        case (state)
          Wake: begin
            settle_base <= count;
            if (decide && !fine_below) begin
              // First decision above VREF: acquisition from the code reached, this decision its first
              state <= Acquire;
              integrator <= clamp_code(integrator_signed - $signed({4'd0, AcquireStep}));
              step_size <= AcquireStep;
              acquire_code0 <= 1'b0;
              acquire_floor <= 1'b0;
              last_decision <= 2'd2;
              decision_count <= 5'd1;
              settle_known <= 1'b0;
              settle_reversed <= 1'b0;
              hold_dir <= 2'd0;
            end else if (decide) begin
              // Slope-limited rise: a unit less for each lower threshold crossed within a decision,
              // a unit more after WakeSlow decisions with none; below every threshold WakeGrow units
              // each WakeStill decisions; at 36, still, a unit as a carry
              if (wake_level > wake_peak) begin
                wake_peak <= wake_level;
                wake_still <= 5'd0;
                integrator <= clamp_code(integrator_signed - 8'sd1);
              end else begin
                wake_still <= (wake_still == 5'd31) ? wake_still : wake_still + 5'd1;
                if (wake_level == 4'd0) begin
                  if (wake_still + 5'd1 >= 5'(WakeStill) && integrator != FineTop) begin
                    integrator <= clamp_code(integrator_signed + 8'(WakeGrow));
                    wake_still <= 5'd0;
                  end
                end else if (((wake_still + 5'd1) & 5'(WakeSlow - 1)) == 5'd0) begin
                  integrator <= clamp_code(integrator_signed + 8'sd1);
                end
                if (integrator == FineTop && wake_still + 5'd1 >= 5'(WakeStill) && count < 4'd8) begin
                  carry_armed <= 1'b1;
                  carry_launch <= 1'b1;
                  wake_still <= 5'd0;
                end
              end
            end
          end

          Acquire, Track: begin
            if (decide && pinned_turn) begin
              // Pinned threshold: a decision past it launches a one-step forced burst
              pinned_turn <= 1'b0;
              fine_sel_low <= 1'b0;
              fine_sel_high <= 1'b0;
              pinned_inside <= fine_sel_low ? !fine_below : fine_below;
              if (carry_armed && fine_below) carry_launch <= 1'b1;
              if (borrow_armed && !fine_below) borrow_launch <= 1'b1;
            end else if (decide && state == Acquire && hold_dir != 2'd0 && hold_count != 3'(HoldAfterMove)
                         && (hold_dir == 2'd1) == fine_below) begin
              // VOUT has not crossed VREF since the move: the fine code waits for it
              hold_count <= hold_count + 3'd1;
              decision_count <= decision_count + 5'd1;
              last_decision <= 2'd0;
            end else if (decide) begin
              hold_dir <= 2'd0;
              last_decision <= fine_below ? 2'd1 : 2'd2;
              integrator <= integrator_next;

              if (state == Acquire) begin
                step_size <= acquire_size;
                decision_count <= decision_count + 5'd1;
                if (decision_count >= 5'(AcquireDecisions - 1)) begin
                  // at coarse code 0 tracking runs on the fast clock (code and capacitor form a
                  // double integrator there); the move is absorbed, so both alerts read their
                  // window thresholds again
                  state <= Track;
                  step_size <= 4'd1;
                  reversals <= 2'd0;
                  track_fast <= count == 4'd0;
                  settle_base <= count;
                  settle_known <= 1'b0;
                  settle_reversed <= 1'b0;
                end
              end else begin
                track_previous <= integrator;
                if (reversed) track_turn <= integrator;
                if (reversed && reversals == 2'd2) begin
                  // Three reversals: measure the duty of n and n + 2 on the fast clock
                  state <= Duty;
                  dither_low <= pair_low;
                  duty_ones <= 5'd0;
                  decision_count <= 5'd0;
                  duty_counting <= 1'b0;
                  duty_same <= 4'd0;
                  alert_fired <= 1'b0;
                end else if (reversed) begin
                  reversals <= reversals + 2'd1;
                end
              end

              // Pinned at a rail: two VREF decisions arm the carry (borrow) and send every other
              // decision to the pinned pair; eight with quiet alerts freeze at the rail
              if (at_top || at_bottom) begin
                pinned_count <= (pinned_count == 4'd15) ? pinned_count : pinned_count + 4'd1;
                // a carry or borrow against the move being settled waits two decisions more
                if (pinned_count >= ((at_top && settle_left) || (at_bottom && settle_right) ? 4'd3 : 4'd1)
                    && !carry_launch && !borrow_launch) begin
                  carry_armed <= at_top && count < 4'd8;
                  borrow_armed <= at_bottom && count > 4'd0;
                  pinned_turn <= 1'b1;
                  fine_sel_low <= at_top;
                  fine_sel_high <= at_bottom;
                end
                if (pinned_count >= 4'(PinnedFreeze - 1) && pinned_quiet && pinned_inside && !alert_now
                    && !carry_launch && !borrow_launch) begin
                  // at fine 0 of coarse code 0 there is nothing to borrow and the bleeder is the
                  // load: its duty between 0 and 2 is counted instead
                  if (at_bottom && count == 4'd0) state <= Duty;
                  else state <= Frozen;
                  dither_low <= integrator;
                  dither_ones <= 4'd0;
                  duty_ones <= 5'd0;
                  decision_count <= 5'd0;
                  duty_counting <= 1'b0;
                  duty_same <= 4'd0;
                  alert_fired <= 1'b0;
                  pinned_turn <= 1'b0;
                  fine_sel_low <= 1'b0;
                  fine_sel_high <= 1'b0;
                  carry_armed <= 1'b0;
                  borrow_armed <= 1'b0;
                  settle_base <= count;
                  settle_known <= 1'b0;
                  settle_reversed <= 1'b0;
                end
              end else begin
                pinned_count <= 4'd0;
                pinned_inside <= 1'b0;
                carry_armed <= 1'b0;
                borrow_armed <= 1'b0;
              end
            end
          end

          Duty: begin
            if (alert_now && (duty_counting || count == 4'd0)) begin
              // An alert after the bang-bang's first reversal ends the duty count: tracking goes on.
              // At coarse code 0 it acts before the first reversal too: the output integrates, and
              // the pair's one-unit moves are too slow to bring VOUT back.
              state <= Track;
              reversals <= 2'd0;
              last_decision <= 2'd0;
              track_previous <= integrator;
              track_fast <= count == 4'd0;
            end else if (decide) begin
              last_decision <= fine_below ? 2'd1 : 2'd2;
              integrator <= fine_below ? dither_low + DutySpan : dither_low;
              if (duty_restart) begin
                // At coarse code 0, VOUT has left VREF while counting: the pair is off the load.
                // It moves a unit and the count waits for the next reversal.
                duty_counting <= 1'b0;
                duty_same <= 4'd0;
                decision_count <= 5'd0;
                duty_ones <= 5'd0;
                if (fine_below && dither_low == FineTop - DutySpan) begin
                  state <= Track;
                  reversals <= 2'd0;
                  integrator <= FineTop;
                end else begin
                  dither_low <= fine_below ? dither_low + 6'd1 : dither_low - 6'd1;
                end
              end else begin
                if (duty_counting) begin
                  duty_same <= reversed ? 4'd1 : duty_same + 4'd1;
                end else if (reversed) begin
                  duty_counting <= 1'b1;
                  duty_same <= 4'd1;
                end else begin
                  duty_same <= duty_same + 4'd1;
                  if (duty_same == 4'(DutyShift - 1)) begin
                    // the load is outside the pair: move it a unit, or past a rail back to tracking
                    duty_same <= 4'd0;
                    if (fine_below && dither_low == FineTop - DutySpan) begin
                      state <= Track;
                      reversals <= 2'd0;
                      integrator <= FineTop;
                    end else if (!fine_below && dither_low == 6'd0 && count == 4'd0) begin
                      // at the bottom of coarse code 0 the bleeder alone pulls VOUT back: no move
                    end else if (!fine_below && dither_low == 6'd0) begin
                      state <= Track;
                      reversals <= 2'd0;
                      integrator <= 6'd0;
                    end else begin
                      dither_low <= fine_below ? dither_low + 6'd1 : dither_low - 6'd1;
                    end
                  end
                end
                if (duty_counting || reversed) begin
                  decision_count <= decision_count + 5'd1;
                  duty_ones <= duty_total;
                  if (decision_count == 5'(DutyDecisions - 1)) begin
                    // k of the 16 at n + 2 puts the load k eighths above n: the freeze holds
                    // n + k / 8 and, in k mod 8 of eight slots, the code above it
                    state <= Frozen;
                    dither_low <= dither_low + {4'd0, duty_total[4:3]};
                    dither_ones <= {1'b0, duty_total[2:0]};
                    dither_slot <= 3'd0;
                    dither_phase <= 1'b0;
                    settle_base <= count;
                    settle_known <= 1'b0;
                    settle_reversed <= 1'b0;
                  end
                end
              end
            end
          end

          Frozen: begin
            dither_phase <= !dither_phase;
            if (dither_phase) dither_slot <= dither_slot + 3'd1;
            settle_base <= count;
            settle_known <= 1'b0;
            settle_reversed <= 1'b0;
            // An alert wakes tracking if the code, or a carry or borrow, has room its way
            if ((alert_dn_out && (dither_low < FineTop || count < 4'd8))
                || (alert_up_out && (dither_low > 6'd0 || dither_ones != 4'd0 || count > 4'd0))) begin
              // acquisition on the fast clock from the lower dither code, first step 2; at coarse
              // code 0 with the numbers of an acquisition after a move there, since the output
              // integrates the code
              state <= Acquire;
              integrator <= dither_low;
              track_previous <= dither_low;
              step_size <= WakeFromFreezeStep;
              acquire_code0 <= count == 4'd0;
              acquire_floor <= 1'b0;
              decision_count <= 5'd0;
              last_decision <= 2'd0;
              reversals <= 2'd0;
              pinned_count <= 4'd0;
              pinned_inside <= 1'b0;
              hold_dir <= 2'd0;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // Dither: m of eight slots at n + 1, spread evenly
  logic dither_up;
  always_comb begin
    logic [6:0] next_share, this_share;
    next_share = ({4'd0, dither_slot} + 7'd1) * {3'd0, dither_ones};
    this_share = {4'd0, dither_slot} * {3'd0, dither_ones};
    dither_up = (next_share >> 3) != (this_share >> 3);
  end

  // Applied fine code
  logic [5:0] fine_code;
  always_comb begin
    logic signed [7:0] proportional;
    proportional = 8'sd0;
    case (state)
      Acquire: begin
        proportional = acquire_code0 ? AcquireProportionalCode0 : AcquireProportional;
        if (last_decision == 2'd2) proportional = -proportional;
        else if (last_decision != 2'd1) proportional = 8'sd0;
      end
      Track: if (count == 4'd0)
               proportional = (last_decision == 2'd1) ? TrackProportionalCode0
                            : ((last_decision == 2'd2) ? -TrackProportionalCode0 : 8'sd0);
      default: ;
    endcase
    if (moved) fine_code = FineMid;
    else if (state == Frozen) fine_code = dither_low + {5'd0, dither_up};
    else fine_code = clamp_code(integrator_signed + proportional);
  end

  // Outputs to the switch array, all off in power-down
  always_comb begin
    for (int i = 1; i <= 8; i++)
      coarse_on[i] = !pd && (test_en ? (forced_coarse >= 4'(i)) : code_bits[i]);
    for (int j = 0; j < 36; j++)
      fine_on[j] = !pd && (test_en ? (forced_fine > 6'(j)) : (fine_code > 6'(j)));
  end

  // Fine comparator clock, stopped in freeze and power-down
  assign fine_clk = fine_clock && !pd;

  // Step strobes: the burst's, the wake's (every step comparator on its lower tap, with the
  // fine comparator), and in test mode the selected one on CLK_ALERT
  logic wake_strobe;
  assign wake_strobe = state == Wake && !test_en && !carry_launch && !moved && fine_clk;
  always_comb begin
    for (int i = 1; i <= 7; i++) begin
      if (pd) step_strobe[i] = 1'b0;
      else if (test_en) step_strobe[i] = aclk && (test_select == 5'(i + 2) || test_select == 5'(i + 9));
      else step_strobe[i] = burst_strobe[i] || wake_strobe;
    end
  end

  // Pair selects. A unit that is on can only be removed, which reads the upper tap, and one that
  // is off only added; in wake every comparator reads its lower tap.
  always_comb begin
    for (int i = 1; i <= 7; i++)
      step_upper[i] = test_en ? (test_select == 5'(i + 9)) : (code_bits[i] && state != Wake);
  end
  assign sel_emg_up = test_en ? test_select == SelectEmergencyUp : settle_right || settle_both;
  assign sel_emg_dn = test_en ? test_select == SelectEmergencyDn : settle_both;

  // Enables: in test mode only the selected comparator
  always_comb begin
    step_en = 1'b0;
    if (!pd) begin
      if (test_en) step_en = test_select >= 5'd3 && test_select <= 5'd16;
      else step_en = started && (state != Frozen || alert_dn_out || alert_up_out
                                 || want_right || want_left || (|step_strobe));
    end
  end
  assign alert_dn_en = !pd && (test_en ? (test_select == SelectDn || test_select == SelectEmergencyDn) : 1'b1);
  assign alert_up_en = !pd && (test_en ? (test_select == SelectUp || test_select == SelectEmergencyUp) : 1'b1);
  assign fine_en = !pd && (test_en ? (test_select == SelectFine || test_select == SelectPinnedLow
                                      || test_select == SelectPinnedHigh)
                                   : state != Frozen);
  assign frozen = state == Frozen && !test_en && !pd;

  // Decision of the selected comparator
  always_comb begin
    case (test_select)
      SelectDn, SelectEmergencyDn: test_decision = alert_dn_out;
      SelectUp, SelectEmergencyUp: test_decision = alert_up_out;
      SelectFine, SelectPinnedLow, SelectPinnedHigh: test_decision = fine_out;
      default: begin
        test_decision = 1'b0;
        for (int i = 1; i <= 7; i++)
          if (test_select == 5'(i + 2) || test_select == 5'(i + 9)) test_decision = step_out[i];
      end
    endcase
  end

endmodule
