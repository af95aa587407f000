// AlacrityRail asynchronous delays
`timescale 1ps/1ps

// Burst launch, from the alert latch (or a carry or borrow) to the first strobe: about 0.4 ns,
// so that a step comparator enabled by the same alert out of freeze has started
module delay_launch (
  input  logic a,
  output logic y
);
  logic wait_node;
  (* keep *) sg13g2_dlygate4sd3_1 u_wait (.A(a), .X(wait_node));
  (* keep *) sg13g2_buf_1 u_drive (.A(wait_node), .X(y));
endmodule

// Strobe driver to the step comparators' clocks, shared by the seven units
module delay_strobe (
  input  logic a,
  output logic y
);
  (* keep *) sg13g2_buf_1 u_drive (.A(a), .X(y));
endmodule

// Delay2: from a unit's bit to the next adding strobe, so that the unit's current flows first
module delay_delay2 (
  input  logic a,
  output logic y
);
  logic wait_node;
  (* keep *) sg13g2_dlygate4sd3_1 u_wait (.A(a), .X(wait_node));
  (* keep *) sg13g2_buf_1 u_drive (.A(wait_node), .X(y));
endmodule

// A unit's code clock: from its comparator's DONE, so that the data computed from OUT settles first
module delay_done (
  input  logic a,
  output logic y
);
  (* keep *) sg13g2_dlygate4sd1_1 u_wait (.A(a), .X(y));
endmodule

// Gap between removals, about 4 ns: VOUT falls only 3 to 10 mV/ns after a removal, and a
// release's removals must keep pace with the load's ramp (the loop model passes with 10 to 15 cells)
module delay_gap (
  input  logic a,
  output logic y
);
  localparam int Cells = 11;
  logic [Cells:0] node;
  assign node[0] = a;
  genvar i;
  generate
    for (i = 0; i < Cells; i++) begin : g_cell
      (* keep *) sg13g2_dlygate4sd3_1 u_wait (.A(node[i]), .X(node[i+1]));
    end
  endgenerate
  assign y = node[Cells];
endmodule

`ifdef SYNTHESIS
// Kit cells, mapped by the flow to sg13g2_stdcell
(* blackbox *)
module sg13g2_buf_1 (input A, output X);
endmodule

(* blackbox *)
module sg13g2_dlygate4sd1_1 (input A, output X);
endmodule

(* blackbox *)
module sg13g2_dlygate4sd3_1 (input A, output X);
endmodule
`else
// Simulation stand-ins of the kit cells, at their typical delays (transistor netlists, 1.2 V, 25 C)
module sg13g2_buf_1 (input A, output X);
  assign #53 X = A;
endmodule

module sg13g2_dlygate4sd1_1 (input A, output X);
  assign #117 X = A;
endmodule

module sg13g2_dlygate4sd3_1 (input A, output X);
  assign #346 X = A;
endmodule
`endif
