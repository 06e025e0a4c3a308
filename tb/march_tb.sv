// ---------------------------------------------------------------
// march_tb.sv: March C- engine against the core model
// ---------------------------------------------------------------
`timescale 1ns/1ps

module march_tb #(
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
);

  localparam real PERIOD_NS    = 20.0;
  localparam int  LIMIT_CYCLES = 400;
  localparam int  FAULTS       = 2;

  // ---------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------
  logic        CLK   = 1'b0;
  logic        RST_N = 1'b0;
  logic        TM    = 1'b1;
  logic        CEN   = 1'b1;
  logic        WEN   = 1'b1;
  logic [3:0]  A     = 4'd0;
  logic [15:0] D     = 16'h0000;
  logic [15:0] Q;
  logic        BIST_DONE;
  logic        BIST_PASS;
  logic [3:0]  BIST_FAIL_ADDR;

  ninecell #(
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
  ) dut (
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
  // Fault list
  // ---------------------------------------------------------------
  // Stuck: the cell always holds value.
  // Transition: the cell never makes the transition into value.
  // Coupling: when the aggressor cell makes the transition into
  // trigger, the victim cell is forced to value, or inverted.
  typedef enum int {NONE, STUCK, TRANSITION, COUPLE_FORCE, COUPLE_INVERT} kind_t;

  kind_t kind           [FAULTS];
  int    word           [FAULTS];
  int    bit_index      [FAULTS];
  logic  value          [FAULTS];
  int    aggressor_word [FAULTS];
  int    aggressor_bit  [FAULTS];
  logic  trigger        [FAULTS];

  task automatic clear_faults;
    for (int f = 0; f < FAULTS; f++) begin
      kind[f]           = NONE;
      word[f]           = 0;
      bit_index[f]      = 0;
      value[f]          = 1'b0;
      aggressor_word[f] = 0;
      aggressor_bit[f]  = 0;
      trigger[f]        = 1'b0;
    end
  endtask

  task automatic add_fault(input int f, input kind_t k, input int w, input int b, input logic v,
                           input int aw = 0, input int ab = 0, input logic t = 1'b0);
    kind[f]           = k;
    word[f]           = w;
    bit_index[f]      = b;
    value[f]          = v;
    aggressor_word[f] = aw;
    aggressor_bit[f]  = ab;
    trigger[f]        = t;
  endtask

  // Victim bit after one operation, from its own and the aggressor's
  // value before and after. An unknown before-value never triggers.
  function automatic logic faulted(input int f, input logic victim_before, input logic victim_after,
                                   input logic aggressor_before, input logic aggressor_after);
    logic rose;
    rose = (aggressor_before === !trigger[f]) && (aggressor_after === trigger[f]);
    case (kind[f])
      STUCK:         return value[f];
      TRANSITION:    return ((victim_before === !value[f]) && (victim_after === value[f]))
                            ? !value[f] : victim_after;
      COUPLE_FORCE:  return rose ? value[f] : victim_after;
      COUPLE_INVERT: return rose ? !victim_after : victim_after;
      default:       return victim_after;
    endcase
  endfunction

  // ---------------------------------------------------------------
  // Faults planted in the model
  // ---------------------------------------------------------------
  // The cell is read at CLK rise and corrected 1 ns before CLK falls,
  // after the model's write has landed and before the next access.
  logic planting = 1'b0;
  logic model_victim    [FAULTS];
  logic model_aggressor [FAULTS];

  always @(posedge CLK) begin
    if (planting) begin
      for (int f = 0; f < FAULTS; f++) begin
        model_victim[f]    = dut.core.mem[word[f]][bit_index[f]];
        model_aggressor[f] = dut.core.mem[aggressor_word[f]][aggressor_bit[f]];
      end

      #(PERIOD_NS / 2.0 - 1.0);

      for (int f = 0; f < FAULTS; f++)
        if (kind[f] != NONE)
          dut.core.mem[word[f]][bit_index[f]] =
            faulted(f, model_victim[f], dut.core.mem[word[f]][bit_index[f]],
                    model_aggressor[f], dut.core.mem[aggressor_word[f]][aggressor_bit[f]]);
    end
  end

  // ---------------------------------------------------------------
  // Reference March C-
  // ---------------------------------------------------------------
  logic [15:0] reference_mem [16];
  logic        reference_pass;
  logic [3:0]  reference_address;

  task automatic reference_access(input int address, input logic write, input logic data);
    logic victim_before    [FAULTS];
    logic aggressor_before [FAULTS];

    for (int f = 0; f < FAULTS; f++) begin
      victim_before[f]    = reference_mem[word[f]][bit_index[f]];
      aggressor_before[f] = reference_mem[aggressor_word[f]][aggressor_bit[f]];
    end

    if (write)
      reference_mem[address] = {16{data}};
    else if (reference_pass && (reference_mem[address] !== {16{data}})) begin
      reference_pass    = 1'b0;
      reference_address = 4'(address);
    end

    for (int f = 0; f < FAULTS; f++)
      if (kind[f] != NONE)
        reference_mem[word[f]][bit_index[f]] =
          faulted(f, victim_before[f], reference_mem[word[f]][bit_index[f]],
                  aggressor_before[f], reference_mem[aggressor_word[f]][aggressor_bit[f]]);
  endtask

  task automatic reference_march;
    int address;

    reference_pass    = 1'b1;
    reference_address = 4'd0;
    for (int i = 0; i < 16; i++)
      reference_mem[i] = 16'h0000;

    // w0
    for (int i = 0; i < 16; i++)
      reference_access(i, 1'b1, 1'b0);

    // up (r0, w1), up (r1, w0), down (r0, w1), down (r1, w0)
    for (int element = 0; element < 4; element++)
      for (int i = 0; i < 16; i++) begin
        address = (element < 2) ? i : 15 - i;
        reference_access(address, 1'b0, element[0]);
        reference_access(address, 1'b1, !element[0]);
      end

    // r0
    for (int i = 0; i < 16; i++)
      reference_access(i, 1'b0, 1'b0);
  endtask

  // ---------------------------------------------------------------
  // Accesses seen by the core
  // ---------------------------------------------------------------
  int reads  = 0;
  int writes = 0;

  always @(posedge CLK) begin
    if (dut.core.selected_cen === 1'b0) begin
      if (dut.core.selected_wen === 1'b1)
        reads++;
      else
        writes++;
    end
  end

  // ---------------------------------------------------------------
  // One case
  // ---------------------------------------------------------------
  int failures = 0;
  int cycles;

  task automatic run_case(input string name);
    logic expected_pass;
    logic [3:0] expected_address;
    logic ok;
    string verdict;

    reference_march();
    expected_pass    = reference_pass;
    expected_address = reference_pass ? 4'd0 : reference_address;

    // Reset and release
    // Inputs move 1 ns after CLK falls, clear of the engine's own edge,
    // so that both simulators order the release the same way.
    @(negedge CLK);
    #1;
    RST_N    = 1'b0;
    planting = 1'b0;
    repeat (3) @(negedge CLK);
    #1;
    planting = 1'b1;
    reads    = 0;
    writes   = 0;
    RST_N    = 1'b1;

    cycles = 0;
    while ((BIST_DONE !== 1'b1) && (cycles < LIMIT_CYCLES)) begin
      @(negedge CLK);
      cycles++;
    end

    ok = (BIST_DONE === 1'b1) && (BIST_PASS === expected_pass)
         && (BIST_FAIL_ADDR === expected_address) && (reads == 80) && (writes == 80);
    verdict = "ok";
    if (!ok) begin
      verdict = "FAIL";
      failures++;
    end

    $display("%-16s done %b pass %b address %0d, reference pass %b address %0d, reads %0d writes %0d cycles %0d: %s",
             name, BIST_DONE, BIST_PASS, BIST_FAIL_ADDR, expected_pass, expected_address,
             reads, writes, cycles, verdict);
  endtask

  // ---------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------
  initial begin
    clear_faults();
    run_case("fault_free");

    // Word 9 bit 3 stuck at 0
    clear_faults();
    add_fault(0, STUCK, 9, 3, 1'b0);
    run_case("stuck_at_0");

    // Word 4 bit 7 never falls, first seen going down
    clear_faults();
    add_fault(0, TRANSITION, 4, 7, 1'b0);
    run_case("transition_fall");

    // Word 12 bit 0 rising forces word 3 bit 5 to 0
    clear_faults();
    add_fault(0, COUPLE_FORCE, 3, 5, 1'b0, 12, 0, 1'b1);
    run_case("couple_force");

    // Word 0 bit 3 falling inverts word 15 bit 12
    clear_faults();
    add_fault(0, COUPLE_INVERT, 15, 12, 1'b0, 0, 3, 1'b0);
    run_case("couple_invert");

    // Word 9 bit 15 rising forces word 7 bit 15 to 1, seen going down
    clear_faults();
    add_fault(0, COUPLE_FORCE, 7, 15, 1'b1, 9, 15, 1'b1);
    run_case("couple_down");

    // Word 5 bit 9 falling forces word 14 bit 2 to 1, seen in the last r0
    clear_faults();
    add_fault(0, COUPLE_FORCE, 14, 2, 1'b1, 5, 9, 1'b0);
    run_case("couple_last_read");

    // Word 13 stuck fails going up before word 2 fails going down
    clear_faults();
    add_fault(0, STUCK, 13, 11, 1'b0);
    add_fault(1, TRANSITION, 2, 6, 1'b0);
    run_case("high_then_low");

    // Word 1 never rises and is first seen one element after word 10
    clear_faults();
    add_fault(0, TRANSITION, 1, 14, 1'b1);
    add_fault(1, STUCK, 10, 2, 1'b1);
    run_case("low_seen_later");

    // Model timing checks
    failures += dut.core.violations;
    $display("model violations %0d", dut.core.violations);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
