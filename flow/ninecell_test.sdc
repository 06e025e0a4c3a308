# ---------------------------------------------------------------
# ninecell_test.sdc: timing of the March C- engine and test mux
# ---------------------------------------------------------------
current_design ninecell_test

# Clock
create_clock -name CLK -period 20.0 [get_ports CLK]

# Core clock
# CLK reaches the core through the clock leg of the mux, matched to the
# data legs. The core's own capture is judged at the pins by the setup and
# hold rows, so the core inputs below keep CLK at the pin as reference.
create_generated_clock -name CLK_CORE -source [get_ports CLK] -combinational [get_ports CLK_CORE]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Macro pins
# The pins change no earlier than 0.5 ns after the CLK rise, as the hold rows allow.
set pin_inputs [get_ports {RST_N CEN WEN A[*] D[*]}]
set_input_delay 0.5 -clock CLK $pin_inputs

# TM selects between two legs that both carry CLK, so a change while CLK
# is high can glitch CLK_CORE. TM moves only while CLK is low.
set_input_delay 0.5 -clock CLK -clock_fall [get_ports TM]

# Core read data
# Q settles by the read-access limit, 6 ns after the CLK rise, and never moves before the rise.
set_input_delay -max 6.0 -clock CLK [get_ports {Q[*]}]
set_input_delay -min 0.0 -clock CLK [get_ports {Q[*]}]

# Core inputs
# The core latches need the mux outputs stable from 0.5 ns before to 0.5 ns after the CLK rise.
# Each output drives one input latch and its wire, about 10 fF.
set core_inputs [get_ports {CEN_CORE WEN_CORE A_CORE[*] D_CORE[*]}]
set_output_delay -max  0.5 -clock CLK $core_inputs
set_output_delay -min -0.5 -clock CLK $core_inputs
set_load 0.01 $core_inputs

# Test status
# The status outputs are held to the clock period only.
set status_outputs [get_ports {BIST_DONE BIST_PASS BIST_FAIL_ADDR[*]}]
set_output_delay 0.0 -clock CLK $status_outputs
