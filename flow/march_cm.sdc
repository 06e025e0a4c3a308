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
# T_D reaches all 16 data latches across the columns: 16 latch inputs, 75 um
# there and the route from this block, 150 fF. Every other T_ output drives
# one latch input (about 6 fF) and up to 100 um of route, 20 fF.
set_load 0.150 [get_ports T_D]
set_load 0.020 [get_ports {T_CEN T_WEN T_A[*]}]

# Test status
# The status outputs are held to the clock period only.
set status_outputs [get_ports {BIST_DONE BIST_PASS BIST_FAIL_ADDR[*]}]
set_output_delay 0.0 -clock CLK $status_outputs
