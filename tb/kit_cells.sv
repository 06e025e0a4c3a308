// ---------------------------------------------------------------
// kit_cells.sv: logic models of the instantiated kit cells
// ---------------------------------------------------------------
`timescale 1ns/1ps

// Simulation only: synthesis takes these cells from the kit's Liberty.
/* verilator lint_off DECLFILENAME */
module sky130_fd_sc_hd__nand2_1 (
  input  logic A,
  input  logic B,
  output logic Y
);
  assign Y = !(A && B);
endmodule

module sky130_fd_sc_hd__nand2_4 (
  input  logic A,
  input  logic B,
  output logic Y
);
  assign Y = !(A && B);
endmodule

module sky130_fd_sc_hd__nand2b_2 (
  input  logic A_N,
  input  logic B,
  output logic Y
);
  assign Y = !(!A_N && B);
endmodule
/* verilator lint_on DECLFILENAME */
