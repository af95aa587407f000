// AlacrityRail controller
`timescale 1ps/1ps

module alacrityrail_controller (
  input  logic       pd,
  input  logic       aclk,
  input  logic       fclk,
  input  logic       alert_dn_out,
  input  logic       alert_up_out,
  input  logic       fine_out,
  input  logic [7:1] step_out,
  input  logic [7:1] step_done,
  input  logic       test_en,
  input  logic [3:0] test_coarse,
  input  logic [5:0] test_fine,
  input  logic [4:0] test_select,
  output logic [8:1] coarse_on,
  output logic [35:0] fine_on,
  output logic       step_en,
  output logic [7:1] step_upper,
  output logic       sel_emg_up,
  output logic       sel_emg_dn,
  output logic       fine_sel_low,
  output logic       fine_sel_high,
  output logic       alert_dn_en,
  output logic       alert_up_en,
  output logic       fine_en,
  output logic [7:1] step_strobe,
  output logic       frozen,
  output logic       test_decision
);

  // Delays of the asynchronous paths, typical sg13g2_stdcell chains
  localparam int LaunchDelay = 60;   // and2 from the alert latch to the token gate
  localparam int Delay2 = 500;       // buf chain after a unit's bit: its current flows before the next strobe
  localparam int StrobeDelay = 60;   // and2 plus buf to the step comparator's clock
  localparam int ReflectDelay = 500; // unit 8 has no comparator: same wait as Delay2

  // Freeze when the last eight fine codes span at most three units. The loop model chose three:
  // at light load the fine loop cycles over four codes because VOUT lags it by more than a period.
  localparam logic [5:0] FreezeSpan = 6'd3;

  // Test-mode codes, clamped
  logic [3:0] forced_coarse;
  logic [5:0] forced_fine;
  assign forced_coarse = (test_coarse > 4'd8) ? 4'd8 : test_coarse;
  assign forced_fine = (test_fine > 6'd36) ? 6'd36 : test_fine;

  // Alert start-up: 16 alert cycles after power-down ends
  logic [4:0] wake_count;
  logic       alert_running;
  always_ff @(posedge aclk or posedge pd) begin
    if (pd) wake_count <= 5'd0;
    else if (!wake_count[4]) wake_count <= wake_count + 5'd1;
  end
  assign alert_running = wake_count[4] && !test_en;

  // Alert epoch: a halted step is retried once per alert period
  logic epoch;
  always_ff @(posedge aclk or posedge pd) begin
    if (pd) epoch <= 1'b0;
    else epoch <= ~epoch;
  end

  // Burst arming straight from the alert latches, no register
  logic arm_right, arm_left;
  assign #LaunchDelay arm_right = alert_running && alert_dn_out;
  assign #LaunchDelay arm_left = alert_running && alert_up_out;

  // Burst direction and the emergency thresholds of the alert
  logic dir, emg_up, emg_dn;

  // Coarse code, held by the shift register alone
  logic [8:0] code;   // code[0] is the constant left end
  logic [8:1] code_bits;
  assign code = {code_bits, 1'b1};

  // Carry and borrow grants from the fine loop, one unit each
  logic       carry_request, borrow_request;
  logic [3:0] carry_unit, borrow_unit;

  // Boundary tokens: right adds the first unit off, left removes the last unit on
  logic [8:1] token_right, token_left;
  genvar k;
  generate
    for (k = 1; k <= 8; k++) begin : g_token
      if (k < 8) begin : g_next
        assign token_right[k] = code[k-1] && !code[k];
        assign token_left[k] = code[k] && !code[k+1];
      end else begin : g_last
        assign token_right[k] = code[k-1] && !code[k];
        assign token_left[k] = code[k];
      end
    end
  endgenerate

  // A burst follows the alert; a carry or borrow moves only its own unit
  logic carry_now, borrow_now;
  assign carry_now = carry_request && !arm_right && !arm_left;
  assign borrow_now = borrow_request && !arm_right && !arm_left && !carry_request;

  logic [8:1] right_active, left_active;
  generate
    for (k = 1; k <= 8; k++) begin : g_active
      assign right_active[k] = token_right[k] && (arm_right || (carry_now && carry_unit == k));
      assign left_active[k] = token_left[k] && !arm_right
                            && (arm_left || (borrow_now && borrow_unit == k));
    end
  endgenerate

  // Control units 1 to 7: strobe, wait for DONE, move the boundary
  logic [7:1] halted, tried_epoch, force_move, request, request_late;
  generate
    for (k = 1; k <= 7; k++) begin : g_unit
      assign force_move[k] = (carry_now && carry_unit == k) || (borrow_now && borrow_unit == k);

      assign request[k] = (right_active[k] || left_active[k])
                        && !(halted[k] && tried_epoch[k] == epoch);

      // Delay2 applies from the previous unit's bit to this strobe
      assign #Delay2 request_late[k] = request[k];

      always_ff @(posedge step_done[k] or posedge pd or posedge test_en) begin
        if (pd) begin
          code_bits[k] <= 1'b0;
          halted[k] <= 1'b0;
          tried_epoch[k] <= 1'b0;
        end else if (test_en) begin
          code_bits[k] <= (forced_coarse >= k);
          halted[k] <= 1'b0;
          tried_epoch[k] <= 1'b0;
        end else if (dir) begin
          // right: add when VOUT is below the lower tap
          code_bits[k] <= step_out[k] || force_move[k] || code_bits[k];
          halted[k] <= !(step_out[k] || force_move[k]);
          tried_epoch[k] <= epoch;
        end else begin
          // left: remove when VOUT is above the upper tap
          code_bits[k] <= code_bits[k] && step_out[k] && !force_move[k];
          halted[k] <= step_out[k] && !force_move[k];
          tried_epoch[k] <= epoch;
        end
      end
    end
  endgenerate

  // Step strobes: this unit's request, released by its own DONE
  logic [7:1] test_strobe;
  logic [7:1] run_strobe;
  assign run_strobe = request & request_late & ~step_done;
  assign #StrobeDelay step_strobe = test_en ? test_strobe : run_strobe;

  // Unit 8: heading and tail reflectors
  logic reflect, reflect_late;
  assign reflect = right_active[8] || left_active[8];
  assign #ReflectDelay reflect_late = reflect;
  always_ff @(posedge reflect_late or posedge pd or posedge test_en) begin
    if (pd) code_bits[8] <= 1'b0;
    else if (test_en) code_bits[8] <= (forced_coarse == 4'd8);
    else code_bits[8] <= right_active[8];
  end

  // Direction for the tap selectors, held between bursts
  logic dir_held;
  always_ff @(posedge aclk or posedge pd) begin
    if (pd) dir_held <= 1'b1;
    else if (arm_right) dir_held <= 1'b1;
    else if (arm_left) dir_held <= 1'b0;
  end
  always_comb begin
    if (test_en) dir = (test_select >= 5'd3 && test_select <= 5'd9);
    else if (arm_right) dir = 1'b1;
    else if (arm_left) dir = 1'b0;
    else if (carry_now) dir = 1'b1;
    else if (borrow_now) dir = 1'b0;
    else dir = dir_held;
  end

  // Pair selects of the comparators. A unit that is on can only be removed, which reads the upper
  // tap, and one that is off only added, so each step comparator's pair follows its own unit's bit
  // and changes only after that comparator's own decision, never just before a burst's first strobe.
  always_comb begin
    for (int i = 1; i <= 7; i++)
      step_upper[i] = test_en ? (test_select == 5'(i + 9)) : code_bits[i];
  end
  assign sel_emg_up = emg_up;
  assign sel_emg_dn = emg_dn;

  // The fine comparator reads VREF; its pinned thresholds wait for the carry and borrow law
  assign fine_sel_low = 1'b0;
  assign fine_sel_high = 1'b0;

  // Coarse count for the fine loop
  logic [3:0] count;
  always_comb begin
    count = 4'd0;
    for (int i = 1; i <= 8; i++) count = count + {3'd0, code_bits[i]};
  end

  // Fine loop: mid-scale restart, acquisition, tracking, carry, borrow, freeze
  logic [5:0] fine, fine_history [8];
  logic [3:0] history_fill, step_size, seen_count, pinned;
  logic       acquiring, last_move_right, fine_frozen, settling;
  logic       alert_seen, alert_sync, fine_started;
  logic [5:0] history_min, history_max;

  always_comb begin
    history_min = fine;
    history_max = fine;
    for (int i = 0; i < 8; i++) begin
      if (fine_history[i] < history_min) history_min = fine_history[i];
      if (fine_history[i] > history_max) history_max = fine_history[i];
    end
  end

  // Alert into the fine clock domain
  always_ff @(posedge fclk or posedge pd) begin
    if (pd) begin
      alert_seen <= 1'b0;
      alert_sync <= 1'b0;
    end else begin
      alert_seen <= arm_right || arm_left;
      alert_sync <= alert_seen;
    end
  end

  always_ff @(posedge fclk or posedge pd or posedge test_en) begin
    if (pd) begin
      fine <= 6'd18;
      step_size <= 4'd8;
      acquiring <= 1'b0;
      last_move_right <= 1'b1;
      fine_frozen <= 1'b0;
      settling <= 1'b0;
      history_fill <= 4'd0;
      seen_count <= 4'd0;
      pinned <= 4'd0;
      carry_request <= 1'b0;
      borrow_request <= 1'b0;
      carry_unit <= 4'd1;
      borrow_unit <= 4'd1;
      fine_started <= 1'b0;
      for (int i = 0; i < 8; i++) fine_history[i] <= 6'd18;
    end else if (test_en) begin
      fine <= forced_fine;
      step_size <= 4'd1;
      acquiring <= 1'b0;
      fine_frozen <= 1'b0;
      settling <= 1'b0;
      history_fill <= 4'd0;
      seen_count <= forced_coarse;
      pinned <= 4'd0;
      carry_request <= 1'b0;
      borrow_request <= 1'b0;
      fine_started <= 1'b1;
    end else if (!wake_count[4]) begin
      seen_count <= count;
    end else if (count != seen_count) begin
      // coarse moved: restart at mid-scale and acquire
      last_move_right <= (count > seen_count);
      seen_count <= count;
      fine <= 6'd18;
      step_size <= 4'd8;
      acquiring <= 1'b1;
      settling <= 1'b1;
      fine_frozen <= 1'b0;
      history_fill <= 4'd0;
      pinned <= 4'd0;
      carry_request <= 1'b0;
      borrow_request <= 1'b0;
    end else if (fine_frozen) begin
      if (alert_sync) begin
        fine_frozen <= 1'b0;
        history_fill <= 4'd0;
      end
    end else begin
      // the granted carry or borrow has landed
      if ((carry_request || borrow_request) && count == seen_count) begin
        carry_request <= 1'b0;
        borrow_request <= 1'b0;
      end

      // one decision a cycle
      if (acquiring) begin
        if (fine_out) fine <= (fine + 6'(step_size) > 6'd36) ? 6'd36 : fine + 6'(step_size);
        else fine <= (fine < 6'(step_size)) ? 6'd0 : fine - 6'(step_size);
        if (step_size == 4'd1) acquiring <= 1'b0;
        step_size <= step_size >> 1;
      end else if (carry_request || borrow_request) begin
        // wait for the granted unit; the fine code restarted with the request
      end else if (fine_out) begin
        if (fine < 6'd36) fine <= fine + 6'd1;
        else if (count < 4'd8) begin
          // Restart the fine code in the same cycle as the carry request, so that the unit
          // lands about 1 ns after it and VOUT never sees the 18-unit gap for a fine period.
          carry_request <= 1'b1;
          carry_unit <= count + 4'd1;
          seen_count <= count + 4'd1;
          last_move_right <= 1'b1;
          fine <= 6'd18;
          step_size <= 4'd8;
          acquiring <= 1'b1;
          settling <= 1'b1;
          history_fill <= 4'd0;
        end
        pinned <= 4'd0;
      end else begin
        if (fine > 6'd0) begin
          fine <= fine - 6'd1;
          pinned <= 4'd0;
        end else begin
          if (count > 4'd0) begin
            // as the carry: restart with the request
            borrow_request <= 1'b1;
            borrow_unit <= count;
            seen_count <= count - 4'd1;
            last_move_right <= 1'b0;
            fine <= 6'd18;
            step_size <= 4'd8;
            acquiring <= 1'b1;
            settling <= 1'b1;
            history_fill <= 4'd0;
          end
          if (pinned != 4'd8) pinned <= pinned + 4'd1;
        end
      end

      // freeze on a settled history, or pinned at zero
      for (int i = 7; i > 0; i--) fine_history[i] <= fine_history[i-1];
      fine_history[0] <= fine;
      if (history_fill != 4'd8) history_fill <= history_fill + 4'd1;
      if (!acquiring && history_fill == 4'd8 && history_max - history_min <= FreezeSpan) begin
        fine_frozen <= 1'b1;
        settling <= 1'b0;
        fine <= (history_max + history_min) >> 1;
      end else if (pinned == 4'd7 && fine == 6'd0 && !fine_out) begin
        fine_frozen <= 1'b1;
        settling <= 1'b0;
      end
    end
  end

  // Reverse bursts wait for the emergency tap from a coarse move until the fine loop freezes.
  // The block starts at the move itself, not at the next fine clock, because VOUT crosses
  // the window within a few ns of a move while the fine loop restarts up to 40 ns later.
  logic moved, moved_right;
  assign moved = wake_count[4] && (count != seen_count) && !carry_request && !borrow_request;
  assign moved_right = count > seen_count;
  assign emg_up = !test_en && (moved ? moved_right : (settling && last_move_right));
  assign emg_dn = !test_en && (moved ? !moved_right : (settling && !last_move_right));

  // Outputs to the switch array, all off in power-down
  always_comb begin
    for (int i = 1; i <= 8; i++)
      coarse_on[i] = !pd && (test_en ? (forced_coarse >= 4'(i)) : code_bits[i]);
    for (int j = 0; j < 36; j++)
      fine_on[j] = !pd && (test_en ? (forced_fine > 6'(j)) : (fine > 6'(j)));
  end

  // Comparator enables; in test mode only the selected one is clocked
  always_comb begin
    test_strobe = 7'd0;
    if (test_en && !pd) begin
      for (int i = 1; i <= 7; i++)
        test_strobe[i] = aclk && (test_select == 5'(i + 2) || test_select == 5'(i + 9));
    end
  end

  // The step comparators' preamplifiers are off while frozen (the quiescent budget); an armed
  // burst turns them on at once, ahead of its first strobe
  always_comb begin
    step_en = 1'b0;
    if (!pd) begin
      if (test_en) step_en = test_select >= 5'd3 && test_select <= 5'd16;
      else step_en = !fine_frozen || arm_right || arm_left;
    end
  end
  assign alert_dn_en = !pd && (test_en ? test_select == 5'd0 : wake_count[4]);
  assign alert_up_en = !pd && (test_en ? test_select == 5'd1 : wake_count[4]);
  assign fine_en = !pd && (test_en ? test_select == 5'd2 : (wake_count[4] && !fine_frozen));
  assign frozen = fine_frozen && !test_en;

  // Decision of the selected comparator
  always_comb begin
    case (test_select)
      5'd0: test_decision = alert_dn_out;
      5'd1: test_decision = alert_up_out;
      5'd2: test_decision = fine_out;
      default: begin
        test_decision = 1'b0;
        for (int i = 1; i <= 7; i++)
          if (test_select == 5'(i + 2) || test_select == 5'(i + 9)) test_decision = step_out[i];
      end
    endcase
  end

endmodule
