// ---------------------------------------------------------------
// ninecell.sv: test wrapper and macro top
// ---------------------------------------------------------------
`timescale 1ns/1ps

// ---------------------------------------------------------------
// Engine and test mux
// ---------------------------------------------------------------
// The flow synthesises this module on its own, and it shares the file
// with the top that instantiates it.
/* verilator lint_off DECLFILENAME */
module ninecell_test (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        TM,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [15:0] Q,
  output logic        CLK_CORE,
  output logic        CEN_CORE,
  output logic        WEN_CORE,
  output logic [3:0]  A_CORE,
  output logic [15:0] D_CORE,
  output logic        BIST_DONE,
  output logic        BIST_PASS,
  output logic [3:0]  BIST_FAIL_ADDR
);

  logic        T_CEN;
  logic        T_WEN;
  logic [3:0]  T_A;
  logic [15:0] T_D;

  march_cm engine (
    .CLK            (CLK_CORE),
    .RST_N          (RST_N),
    .Q              (Q),
    .T_CEN          (T_CEN),
    .T_WEN          (T_WEN),
    .T_A            (T_A),
    .T_D            (T_D),
    .BIST_DONE      (BIST_DONE),
    .BIST_PASS      (BIST_PASS),
    .BIST_FAIL_ADDR (BIST_FAIL_ADDR)
  );

  // Test mux
  // Kept combinational so that a normal access reaches the core's
  // latches in the same cycle, at the cost of the mux delay in setup.
  assign CEN_CORE = TM ? T_CEN : CEN;
  assign WEN_CORE = TM ? T_WEN : WEN;
  assign A_CORE   = TM ? T_A   : A;
  assign D_CORE   = TM ? T_D   : D;

  // Clock leg
  // CLK passes a mux leg of its own, built of the nand2b and nand2 gates
  // that synthesis maps each data leg to, so the mux delay largely cancels
  // in the setup and hold at the pins at every corner. The leg drives the
  // core's clock buffer and the engine's clock tree, so its gates are
  // larger: with nand2b_1 and nand2_1 the core saw CLK 0.64 ns late at
  // ss, 1.35 V, -40 C, against 0.40 ns from a data leg to a latch. The
  // cells are instantiated because a mux of CLK with itself would be
  // optimised away. The engine runs from the leg's output too, so the
  // clock tree starts behind it.
  logic clock_pin_n;
  logic clock_test_n;

  sky130_fd_sc_hd__nand2b_2 clock_pin (
    .A_N (TM),
    .B   (CLK),
    .Y   (clock_pin_n)
  );

  sky130_fd_sc_hd__nand2_1 clock_test (
    .A (CLK),
    .B (TM),
    .Y (clock_test_n)
  );

  sky130_fd_sc_hd__nand2_4 clock_out (
    .A (clock_test_n),
    .B (clock_pin_n),
    .Y (CLK_CORE)
  );

endmodule
/* verilator lint_on DECLFILENAME */

// ---------------------------------------------------------------
// Macro top
// ---------------------------------------------------------------
module ninecell #(
  parameter real T_CLOCK_NS   = 0.45,
  parameter real T_DECODE_NS  = 0.55,
  parameter real T_BITLINE_NS = 0.35,
  parameter real T_REPLICA_NS = 0.30,
  parameter real T_OUTPUT_NS  = 0.20,
  parameter real T_WRITE_NS   = 0.80,
  parameter real T_SETUP_NS   = 0.50,
  parameter real T_HOLD_NS    = 0.50,
  parameter real I_STANDBY_UA = 0.41,
  parameter real E_READ_PJ    = 1.0,
  parameter real E_WRITE_PJ   = 1.0
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        TM,
  input  logic        CEN,
  input  logic        WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        BIST_DONE,
  output logic        BIST_PASS,
  output logic [3:0]  BIST_FAIL_ADDR,
  input  real         VDD,
  input  real         VDDA,
  input  real         VSS
);

  logic        CLK_CORE;
  logic        CEN_CORE;
  logic        WEN_CORE;
  logic [3:0]  A_CORE;
  logic [15:0] D_CORE;

  ninecell_test test (
    .CLK            (CLK),
    .RST_N          (RST_N),
    .TM             (TM),
    .CEN            (CEN),
    .WEN            (WEN),
    .A              (A),
    .D              (D),
    .Q              (Q),
    .CLK_CORE       (CLK_CORE),
    .CEN_CORE       (CEN_CORE),
    .WEN_CORE       (WEN_CORE),
    .A_CORE         (A_CORE),
    .D_CORE         (D_CORE),
    .BIST_DONE      (BIST_DONE),
    .BIST_PASS      (BIST_PASS),
    .BIST_FAIL_ADDR (BIST_FAIL_ADDR)
  );

  // Core (Q bypasses the mux)
  ninecell_model #(
    .T_CLOCK_NS   (T_CLOCK_NS),
    .T_DECODE_NS  (T_DECODE_NS),
    .T_BITLINE_NS (T_BITLINE_NS),
    .T_REPLICA_NS (T_REPLICA_NS),
    .T_OUTPUT_NS  (T_OUTPUT_NS),
    .T_WRITE_NS   (T_WRITE_NS),
    .T_SETUP_NS   (T_SETUP_NS),
    .T_HOLD_NS    (T_HOLD_NS),
    .I_STANDBY_UA (I_STANDBY_UA),
    .E_READ_PJ    (E_READ_PJ),
    .E_WRITE_PJ   (E_WRITE_PJ)
  ) core (
    .CLK  (CLK_CORE),
    .CEN  (CEN_CORE),
    .WEN  (WEN_CORE),
    .A    (A_CORE),
    .D    (D_CORE),
    .Q    (Q),
    .VDD  (VDD),
    .VDDA (VDDA),
    .VSS  (VSS)
  );

endmodule
