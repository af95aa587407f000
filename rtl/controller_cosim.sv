// AlacrityRail controller for d_cosim
`timescale 1ps/1ps

// ngspice's Verilator shim shifts an int, so no vector may be wider than 32 bits.
module controller_cosim (
  input  logic [15:0] in_high,
  input  logic [31:0] in_low,
  output logic [9:0]  out_a,
  output logic [31:0] out_b,
  output logic [31:0] out_c
);

  logic [47:0] in_bits;
  logic [73:0] out_bits;
  assign in_bits = {in_high, in_low};
  assign {out_a, out_b, out_c} = out_bits;

  // Input vector, highest bit first as in the A-element node list
  logic       pd, aclk, fclk, alert_dn_out, alert_up_out, fine_out;
  logic [7:1] step_out, step_done;
  logic       test_en;
  logic [3:0] test_coarse;
  logic [5:0] test_fine;
  logic [4:0] test_select;
  logic [4:0] chain_out;
  logic [7:1] done_clock_in;
  assign {pd, aclk, fclk, alert_dn_out, alert_up_out, fine_out, step_out, step_done,
          test_en, test_coarse, test_fine, test_select, chain_out, done_clock_in} = in_bits;

  logic [8:1]  coarse_on;
  logic [35:0] fine_on;
  logic [7:1]  step_upper;
  logic        step_en, sel_emg_up, sel_emg_dn, fine_sel_low, fine_sel_high;
  logic        alert_dn_en, alert_up_en, fine_en, fine_clk;
  logic [7:1]  step_strobe;
  logic        frozen, test_decision;
  logic [4:0]  chain_in;

  alacrityrail_controller controller (.*);

  // Output vector, highest bit first
  assign out_bits = {coarse_on, fine_on, step_en, step_upper, sel_emg_up, sel_emg_dn, fine_sel_low,
                     fine_sel_high, alert_dn_en, alert_up_en, fine_en, fine_clk, step_strobe, frozen,
                     test_decision, chain_in};

endmodule
