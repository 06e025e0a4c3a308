// ---------------------------------------------------------------
// ninecell_model.sv: real-number timing model of the SRAM core
// ---------------------------------------------------------------
`timescale 1ns/1ps

module ninecell_model #(
  parameter real T_CLOCK_NS   = 0.45,  // CLK pin to RE
  parameter real T_DECODE_NS  = 0.55,  // RE to RWL at the replica column
  parameter real T_BITLINE_NS = 0.35,  // RWL to the slowest data sense trip
  parameter real T_REPLICA_NS = 0.30,  // data sense trip to SAE
  parameter real T_OUTPUT_NS  = 0.20,  // SAE to Q settled
  parameter real T_WRITE_NS   = 0.80,  // CLK pin to the written cell flipped
  parameter real T_SETUP_NS   = 0.50,  // input setup before CLK rise
  parameter real T_HOLD_NS    = 0.50,  // input hold after CLK rise
  parameter real I_STANDBY_UA = 0.41,  // CEN high, CLK stopped
  parameter real E_READ_PJ    = 1.0,   // per read
  parameter real E_WRITE_PJ   = 1.0    // per write
) (
  input  logic        CLK, CEN, WEN,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        TM, T_CEN, T_WEN,
  input  logic [3:0]  T_A,
  input  logic        T_D,
  output logic [15:0] Q,
  input  real         VDD, VDDA, VSS
);

  // ---------------------------------------------------------------
  // Latch select
  // ---------------------------------------------------------------
  // TM high takes the engine's inputs, with one T_D for every data bit.
  logic        selected_cen, selected_wen;
  logic [3:0]  selected_a;
  logic [15:0] selected_d;

  assign selected_cen = TM ? T_CEN     : CEN;
  assign selected_wen = TM ? T_WEN     : WEN;
  assign selected_a   = TM ? T_A       : A;
  assign selected_d   = TM ? {16{T_D}} : D;

  // ---------------------------------------------------------------
  // State
  // ---------------------------------------------------------------
  logic [15:0] mem [0:15];
  integer      violations  = 0;
  real         energy_pj   = 0.0;
  real         standby_ua  = I_STANDBY_UA;
  real         t_access_ns = T_CLOCK_NS + T_DECODE_NS + T_BITLINE_NS
                             + T_REPLICA_NS + T_OUTPUT_NS;

  // Access captured at the last CLK rise
  real         rise_ns         = -1.0e9;
  real         control_ns      = -1.0e9;
  real         address_ns      = -1.0e9;
  real         data_ns         = -1.0e9;
  logic        captured_cen    = 1'b1;
  logic        captured_wen    = 1'b1;
  logic [3:0]  captured_address;
  logic [15:0] captured_data;
  integer      access_count    = 0;
  integer      spoiled_access  = -1;
  logic        address_moved   = 1'b0;
  logic        write_done      = 1'b0;
  logic        read_done       = 1'b0;

  initial begin
    Q = 'x;
    for (int word = 0; word < 16; word++)
      mem[word] = 'x;
  end

  // ---------------------------------------------------------------
  // Corruption of the access in flight
  // ---------------------------------------------------------------
  function automatic logic is_write(logic cen, logic wen);
    return cen !== 1'b1 && wen !== 1'b1;
  endfunction

  function automatic logic is_read(logic cen, logic wen);
    return cen !== 1'b1 && wen !== 1'b0;
  endfunction

  task automatic spoil(input logic moved);
    if (spoiled_access != access_count)
      violations = violations + 1;
    spoiled_access = access_count;
    address_moved  = address_moved | moved;

    // An access that already completed inside the hold window is spoiled in place
    if (write_done && is_write(captured_cen, captured_wen))
      clear_written(captured_address, address_moved);
    if (read_done && is_read(captured_cen, captured_wen))
      Q = 'x;
  endtask

  task automatic clear_written(input logic [3:0] address, input logic moved);
    if (moved || $isunknown(address))
      for (int word = 0; word < 16; word++)
        mem[word] = 'x;
    else
      mem[address] = 'x;
  endtask

  task automatic start(input logic [3:0] address, input logic [15:0] data,
                       input real elapsed_ns);
    if (is_read(captured_cen, captured_wen)) begin
      energy_pj = energy_pj + E_READ_PJ;
      fork
        finish_read(access_count, address, t_access_ns - elapsed_ns);
      join_none
    end
    if (is_write(captured_cen, captured_wen)) begin
      energy_pj = energy_pj + E_WRITE_PJ;
      fork
        finish_write(access_count, address, data, T_WRITE_NS - elapsed_ns);
      join_none
    end
  endtask

  // ---------------------------------------------------------------
  // Hold window
  // ---------------------------------------------------------------
  // CEN falling just after a rise with CEN high may still start an access
  // of unknown kind, so it is started here with both outcomes spoiled. TM
  // is timed as a control input, whether or not the selected levels move.
  always @(selected_cen or selected_wen or TM) begin
    control_ns = $realtime;
    if ($realtime - rise_ns < T_HOLD_NS) begin
      if (captured_cen === 1'b1) begin
        if (selected_cen !== 1'b1) begin
          access_count  = access_count + 1;
          captured_cen  = 1'bx;
          captured_wen  = 1'bx;
          address_moved = 1'b0;
          write_done    = 1'b0;
          read_done     = 1'b0;
          spoil(1'b0);
          start(captured_address, captured_data, $realtime - rise_ns);
        end
      end else begin
        spoil(1'b0);
      end
    end
  end

  always @(selected_a) begin
    address_ns = $realtime;
    if ($realtime - rise_ns < T_HOLD_NS && captured_cen !== 1'b1)
      spoil(1'b1);
  end

  always @(selected_d) begin
    data_ns = $realtime;
    if ($realtime - rise_ns < T_HOLD_NS && captured_cen !== 1'b1)
      spoil(1'b0);
  end

  // ---------------------------------------------------------------
  // Capture at CLK rise
  // ---------------------------------------------------------------
  always @(posedge CLK) begin
    logic control_late, address_late, data_late;

    rise_ns          = $realtime;
    captured_cen     = selected_cen;
    captured_wen     = selected_wen;
    captured_address = selected_a;
    captured_data    = selected_d;
    write_done       = 1'b0;
    read_done        = 1'b0;
    address_moved    = 1'b0;

    control_late = rise_ns - control_ns < T_SETUP_NS;
    address_late = rise_ns - address_ns < T_SETUP_NS;
    data_late    = rise_ns - data_ns    < T_SETUP_NS;

    if (selected_cen !== 1'b1 || control_late) begin
      access_count = access_count + 1;

      // A CEN, WEN or TM edge inside the window leaves the operation unknown
      if (control_late) begin
        captured_cen = 1'bx;
        captured_wen = 1'bx;
      end
      if (control_late || address_late || data_late)
        spoil(address_late);

      start(captured_address, captured_data, 0.0);
    end
  end

  // ---------------------------------------------------------------
  // Read and write completion
  // ---------------------------------------------------------------
  // The delays are set at run time and Verilator cannot prove them
  // nonzero. They are floored at 1 ps and its zero-delay lint is off.
  /* verilator lint_off ZERODLY */
  task automatic finish_read(input integer access, input logic [3:0] address,
                             input real delay_ns);
    #(delay_ns > 0.001 ? delay_ns : 0.001);
    if (spoiled_access == access || $isunknown(address))
      Q = 'x;
    else
      Q = mem[address];
    if (access == access_count)
      read_done = 1'b1;
  endtask

  task automatic finish_write(input integer access, input logic [3:0] address,
                              input logic [15:0] data, input real delay_ns);
    #(delay_ns > 0.001 ? delay_ns : 0.001);
    if (spoiled_access == access)
      clear_written(address, address_moved && access == access_count);
    else
      mem[address] = data;
    if (access == access_count)
      write_done = 1'b1;
  endtask
  /* verilator lint_on ZERODLY */

endmodule
