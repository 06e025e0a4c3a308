// ---------------------------------------------------------------
// model_tb.sv: read access of the core model
// ---------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;
  parameter real T_CLOCK_NS   = 0.45;
  parameter real T_DECODE_NS  = 0.55;
  parameter real T_BITLINE_NS = 0.35;
  parameter real T_REPLICA_NS = 0.30;
  parameter real T_OUTPUT_NS  = 0.20;
  parameter real T_WRITE_NS   = 0.80;
  parameter real T_SETUP_NS   = 0.50;
  parameter real T_HOLD_NS    = 0.50;
  parameter real I_STANDBY_UA = 0.41;
  parameter real E_READ_PJ    = 1.0;
  parameter real E_WRITE_PJ   = 1.0;

  localparam real PERIOD_NS = 20.0;
  localparam real INPUT_NS  = 2.0;

  logic        CLK = 1'b0;
  logic        CEN = 1'b1;
  logic        WEN = 1'b1;
  logic [3:0]  A   = '0;
  logic [15:0] D   = '0;
  logic        TM    = 1'b0;
  logic        T_CEN = 1'b1;
  logic        T_WEN = 1'b1;
  logic [3:0]  T_A   = '0;
  logic        T_D   = 1'b0;
  logic [15:0] Q;
  real         supply = 1.8;

  ninecell_model #(
    .T_CLOCK_NS  (T_CLOCK_NS),
    .T_DECODE_NS (T_DECODE_NS),
    .T_BITLINE_NS(T_BITLINE_NS),
    .T_REPLICA_NS(T_REPLICA_NS),
    .T_OUTPUT_NS (T_OUTPUT_NS),
    .T_WRITE_NS  (T_WRITE_NS),
    .T_SETUP_NS  (T_SETUP_NS),
    .T_HOLD_NS   (T_HOLD_NS),
    .I_STANDBY_UA(I_STANDBY_UA),
    .E_READ_PJ   (E_READ_PJ),
    .E_WRITE_PJ  (E_WRITE_PJ)
  ) dut (
    .CLK, .CEN, .WEN, .A, .D, .TM, .T_CEN, .T_WEN, .T_A, .T_D, .Q,
    .VDD(supply), .VDDA(supply), .VSS(0.0)
  );

  // ---------------------------------------------------------------
  // Q edges
  // ---------------------------------------------------------------
  real rise_ns   = 0.0;
  real change_ns = 0.0;
  real worst_ns  = 0.0;
  integer errors = 0;

  always @(Q) change_ns = $realtime;

  // ---------------------------------------------------------------
  // One access a cycle
  // ---------------------------------------------------------------
  // With TM high the access goes through the T_ inputs, and the pins
  // take the opposite levels, which the latches must ignore.
  task automatic access(input logic write, input logic [3:0] address,
                        input logic [15:0] data, input logic measured);
    #(INPUT_NS);
    if (TM) begin
      T_CEN = 1'b0;
      T_WEN = !write;
      T_A   = address;
      T_D   = data[0];
      CEN   = 1'b1;
      WEN   = write;
      A     = ~address;
      D     = ~data;
    end else begin
      CEN = 1'b0;
      WEN = !write;
      A   = address;
      D   = data;
    end
    #(PERIOD_NS / 2 - INPUT_NS);
    CLK     = 1'b1;
    rise_ns = $realtime;
    #(PERIOD_NS / 2);
    CLK = 1'b0;
    if (!write) begin
      if (Q !== data)
        errors = errors + 1;
      if (measured && change_ns - rise_ns > worst_ns)
        worst_ns = change_ns - rise_ns;
    end
  endtask

  initial begin
    access(1'b1, 4'd15, 16'h5555, 1'b0);
    access(1'b0, 4'd15, 16'h5555, 1'b0);
    access(1'b1, 4'd15, 16'haaaa, 1'b0);
    access(1'b0, 4'd15, 16'haaaa, 1'b1);
    access(1'b1, 4'd15, 16'h5555, 1'b0);
    access(1'b0, 4'd15, 16'h5555, 1'b1);

    // Engine path, words of all ones and all zeros
    #(INPUT_NS);
    TM = 1'b1;
    #(PERIOD_NS - INPUT_NS);
    access(1'b1, 4'd6, 16'hffff, 1'b0);
    access(1'b0, 4'd6, 16'hffff, 1'b0);
    access(1'b1, 4'd6, 16'h0000, 1'b0);
    access(1'b0, 4'd6, 16'h0000, 1'b0);

    if (dut.violations != 0)
      errors = errors + 1;
    $display("model_access_ns = %.4f", worst_ns);
    $display("model_t_access_ns = %.4f", dut.t_access_ns);
    $display("model_reads_ok = %0d", errors == 0);
    $finish;
  end

endmodule
