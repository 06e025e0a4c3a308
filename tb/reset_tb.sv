// ---------------------------------------------------------------
// reset_tb.sv: unknown engine outputs after reset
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
  // The engine's registers drive every logic output of the macro: the
  // status pins and the core's T_ inputs. Q is left out, since it comes
  // from the core, is undefined until the first read, in the model as in
  // silicon, and RST_N does not reach the core.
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
         + unknown(16'(dut.T_CEN), 1) + unknown(16'(dut.T_WEN), 1)
         + unknown(16'(dut.T_A), 4) + unknown(16'(dut.T_D), 1);
  endfunction

  // ---------------------------------------------------------------
  // Reset and release
  // ---------------------------------------------------------------
  int held;
  int released = 0;

  initial begin
    @(negedge CLK);
    #1;
    RST_N = 1'b0;

    // Checked while RST_N is held, then after each edge of the first
    // cycle that follows its release
    repeat (2) @(negedge CLK);
    #1;
    held  = unknown_outputs_now();
    RST_N = 1'b1;
    repeat (2) begin
      @(CLK);
      #1;
      released += unknown_outputs_now();
    end

    $display("held: unknown outputs %0d", held);
    $display("released: unknown outputs %0d", released);
    $display("unknown_outputs = %0d", held + released);
    $finish;
  end

endmodule
