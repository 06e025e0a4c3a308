// ---------------------------------------------------------------
// march_cm.sv: March C- self-test engine
// ---------------------------------------------------------------
`timescale 1ns/1ps

module march_cm (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [15:0] Q,
  output logic        T_CEN,
  output logic        T_WEN,
  output logic [3:0]  T_A,
  output logic        T_D,
  output logic        BIST_DONE,
  output logic        BIST_PASS,
  output logic [3:0]  BIST_FAIL_ADDR
);

  // ---------------------------------------------------------------
  // Elements
  // ---------------------------------------------------------------
  typedef enum logic [2:0] {
    WRITE_ZERO    = 3'd0,   // any order (w0)
    UP_ZERO_ONE   = 3'd1,   // up (r0, w1)
    UP_ONE_ZERO   = 3'd2,   // up (r1, w0)
    DOWN_ZERO_ONE = 3'd3,   // down (r0, w1)
    DOWN_ONE_ZERO = 3'd4,   // down (r1, w0)
    READ_ZERO     = 3'd5    // any order (r0)
  } element_t;

  typedef enum logic [2:0] {
    WAIT  = 3'd0,
    RUN   = 3'd1,
    DRAIN = 3'd2,
    FLUSH = 3'd3,
    DONE  = 3'd4
  } phase_t;

  phase_t      phase;
  element_t    element;
  logic [3:0]  address;
  logic        second;
  logic [1:0]  start;

  // Read check, two cycles behind the read
  logic        check_valid;
  logic        check_value;
  logic [3:0]  check_address;
  logic        late_valid;
  logic        late_value;
  logic [3:0]  late_address;
  logic        read_ok;
  logic        read_pass;
  logic        failed;

  // ---------------------------------------------------------------
  // Sequence decode
  // ---------------------------------------------------------------
  logic        down;
  logic        single;
  logic        read_now;
  logic        value_now;
  logic        last_word;
  logic        last_step;

  always_comb begin
    down     = (element == DOWN_ZERO_ONE) || (element == DOWN_ONE_ZERO);
    single   = (element == WRITE_ZERO) || (element == READ_ZERO);
    read_now = (element == READ_ZERO) || ((element != WRITE_ZERO) && !second);

    // Data value of the step
    case (element)
      UP_ZERO_ONE, DOWN_ZERO_ONE: value_now = second;
      UP_ONE_ZERO, DOWN_ONE_ZERO: value_now = !second;
      default:                    value_now = 1'b0;
    endcase

    last_word = down ? (address == 4'd0) : (address == 4'd15);
    last_step = single || second;
  end

  // An unknown Q (a read hit by a timing violation) counts as a failure.
  always_comb begin
    read_ok = 1'b0;
    if (Q == {16{late_value}})
      read_ok = 1'b1;
  end

  // ---------------------------------------------------------------
  // Read sample
  // ---------------------------------------------------------------
  // Q is compared at the rise after its read, where it still holds that
  // word. The compare then has the 14 ns left after the 6 ns access,
  // which its 16-bit reduction needs at ss_n40C_1v35.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      read_pass <= 1'b0;
    else
      read_pass <= read_ok;
  end

  // ---------------------------------------------------------------
  // Engine registers
  // ---------------------------------------------------------------
  // Every register below moves on the falling edge, so the core's
  // inputs change half a cycle away from the rise that captures them.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      start          <= 2'b00;
      phase          <= WAIT;
      element        <= WRITE_ZERO;
      address        <= 4'd0;
      second         <= 1'b0;
      T_CEN          <= 1'b1;
      T_WEN          <= 1'b1;
      T_A            <= 4'd0;
      T_D            <= 1'b0;
      check_valid    <= 1'b0;
      check_value    <= 1'b0;
      check_address  <= 4'd0;
      late_valid     <= 1'b0;
      late_value     <= 1'b0;
      late_address   <= 4'd0;
      failed         <= 1'b0;
      BIST_DONE      <= 1'b0;
      BIST_PASS      <= 1'b0;
      BIST_FAIL_ADDR <= 4'd0;
    end else begin
      // Release of RST_N is taken through two stages before the first
      // access, so a release close to an edge only delays the start.
      start <= {start[0], 1'b1};

      // First failing read
      if (late_valid && !read_pass && !failed) begin
        failed         <= 1'b1;
        BIST_FAIL_ADDR <= late_address;
      end

      late_valid   <= check_valid;
      late_value   <= check_value;
      late_address <= check_address;

      case (phase)
        WAIT: begin
          if (start[1])
            phase <= RUN;
        end

        RUN: begin
          // Issue the access
          T_CEN         <= 1'b0;
          T_WEN         <= read_now;
          T_A           <= address;
          T_D           <= value_now;
          check_valid   <= read_now;
          check_value   <= value_now;
          check_address <= address;

          // Next step
          if (!last_step) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (!last_word) begin
              address <= down ? address - 4'd1 : address + 4'd1;
            end else if (element == READ_ZERO) begin
              phase <= DRAIN;
            end else begin
              element <= element_t'(element + 3'd1);
              address <= (element == UP_ONE_ZERO || element == DOWN_ZERO_ONE) ? 4'd15 : 4'd0;
            end
          end
        end

        DRAIN: begin
          T_CEN       <= 1'b1;
          T_WEN       <= 1'b1;
          check_valid <= 1'b0;
          phase       <= FLUSH;
        end

        FLUSH: begin
          // Last read checked on this edge
          phase     <= DONE;
          BIST_DONE <= 1'b1;
          BIST_PASS <= !failed && !(late_valid && !read_pass);
        end

        default: ;
      endcase
    end
  end

endmodule
