// ---------------------------------------------------------------
// reset_tb.sv: unknown engine and mux outputs after reset
// ---------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD_NS = 20.0;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        TM    = 1'b0;
  logic        CEN   = 1'b1;
  logic        WEN   = 1'b1;
  logic [3:0]  A     = 4'd0;
  logic [15:0] D     = 16'h0000;
  logic [15:0] Q;
  logic        BIST_DONE;
  logic        BIST_PASS;
  logic [3:0]  BIST_FAIL_ADDR;

  ninecell dut (
    .CLK            (CLK),
    .RST_N          (RST_N),
    .TM             (TM),
    .CEN            (CEN),
    .WEN            (WEN),
    .A              (A),
    .D              (D),
    .Q              (Q),
    .BIST_DONE      (BIST_DONE),
    .BIST_PASS      (BIST_PASS),
    .BIST_FAIL_ADDR (BIST_FAIL_ADDR),
    .VDD            (1.8),
    .VDDA           (1.8),
    .VSS            (0.0)
  );

  always #(PERIOD_NS / 2.0) CLK = !CLK;

  // ---------------------------------------------------------------
  // Count of unknown bits
  // ---------------------------------------------------------------
  // Q is left out: it is undefined until the core's first read, in the
  // model as in silicon, and RST_N does not reach the core.
  function automatic int unknown(input logic [15:0] bits, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(bits[i]))
        count++;
    return count;
  endfunction

  function automatic int unknown_outputs_now;
    return unknown(16'(BIST_DONE), 1) + unknown(16'(BIST_PASS), 1)
         + unknown(16'(BIST_FAIL_ADDR), 4)
         + unknown(16'(dut.test.CLK_CORE), 1)
         + unknown(16'(dut.test.CEN_CORE), 1) + unknown(16'(dut.test.WEN_CORE), 1)
         + unknown(16'(dut.test.A_CORE), 4) + unknown(dut.test.D_CORE, 16);
  endfunction

  // ---------------------------------------------------------------
  // Reset in each mode
  // ---------------------------------------------------------------
  int unknown_outputs = 0;
  int found;

  initial begin
    for (int mode = 0; mode < 2; mode++) begin
      @(negedge CLK);
      #1;
      TM    = 1'(mode);
      CEN   = 1'b1;
      WEN   = 1'b1;
      A     = 4'd5;
      D     = 16'h5a5a;
      RST_N = 1'b0;

      // Checked while RST_N is held and once after its release
      repeat (2) @(negedge CLK);
      #1;
      found = unknown_outputs_now();
      RST_N = 1'b1;
      @(posedge CLK);
      #1;
      found += unknown_outputs_now();

      $display("TM %0d: unknown outputs %0d", mode, found);
      unknown_outputs += found;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
