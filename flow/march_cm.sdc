# ---------------------------------------------------------------
# march_cm.sdc: timing of the March C- engine
# ---------------------------------------------------------------
current_design march_cm

# Clock
# CLK reaches the core's clock buffer and this block straight from the
# macro's pin, so the core's setup and hold rows are taken at this port.
create_clock -name CLK -period 20.0 [get_ports CLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Reset
# RST_N changes no earlier than 0.5 ns after the CLK rise, as the hold rows allow.
set_input_delay 0.5 -clock CLK [get_ports RST_N]

# Core read data
# Q settles by the read-access limit, 6 ns after the CLK rise, and never moves before the rise.
set_input_delay -max 6.0 -clock CLK [get_ports {Q[*]}]
set_input_delay -min 0.0 -clock CLK [get_ports {Q[*]}]

# Core test inputs
# The latches need the T_ inputs stable from 0.5 ns before to 0.5 ns after the CLK rise.
set test_inputs [get_ports {T_CEN T_WEN T_A[*] T_D}]
set_output_delay -max  0.5 -clock CLK $test_inputs
set_output_delay -min -0.5 -clock CLK $test_inputs

# Loads at 0.15 fF/um of wire
# A latch's engine input is about 13 fF of gate (pfet 6.72/0.15, nfet
# 1.26/0.15). T_D reaches all 16 data latches, with 68 um of wire across
# the columns and up to 100 um of route from this block, 230 fF. Every other
# T_ output drives one latch input and its route, 30 fF.
set_load 0.230 [get_ports T_D]
set_load 0.030 [get_ports {T_CEN T_WEN T_A[*]}]

# Test status
# The status outputs are held to the clock period only.
set status_outputs [get_ports {BIST_DONE BIST_PASS BIST_FAIL_ADDR[*]}]
set_output_delay 0.0 -clock CLK $status_outputs
