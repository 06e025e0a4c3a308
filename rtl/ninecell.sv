// ---------------------------------------------------------------
// ninecell.sv: macro top with the self-test engine
// ---------------------------------------------------------------
`timescale 1ns/1ps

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

  logic       T_CEN;
  logic       T_WEN;
  logic [3:0] T_A;
  logic       T_D;

  // ---------------------------------------------------------------
  // Engine
  // ---------------------------------------------------------------
  march_cm engine (
    .CLK            (CLK),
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

  // ---------------------------------------------------------------
  // Core
  // ---------------------------------------------------------------
  // TM selects between the pins and the engine inside the input latches.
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
    .CLK   (CLK),
    .CEN   (CEN),
    .WEN   (WEN),
    .A     (A),
    .D     (D),
    .TM    (TM),
    .T_CEN (T_CEN),
    .T_WEN (T_WEN),
    .T_A   (T_A),
    .T_D   (T_D),
    .Q     (Q),
    .VDD   (VDD),
    .VDDA  (VDDA),
    .VSS   (VSS)
  );

endmodule
