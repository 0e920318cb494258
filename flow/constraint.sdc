# SQUEF sequencer constraints

current_design squef_seq

# Clock
create_clock -name CLK -period 20 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Each output drives one level shifter's thin-oxide input pair or a buffer on VDDC, about 10 fF
# with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Time the commands
# RD, PGM, TM_EN, A and DIN come from registers on CLK elsewhere on the chip. They are given 6 ns
# of the period for their clock-to-output and wiring, and no sooner than 0.5 ns after the edge,
# which is a fast register's clock-to-output with little skew.
set commands [get_ports {RD PGM TM_EN A[*] DIN}]
set_input_delay -clock CLK -max 6.0 $commands
set_input_delay -clock CLK -min 0.5 $commands

# Time the sense data
# DQ changes only after SAEN rises and the sense flip-flops decide, at least 2 ns after an edge,
# and is taken into PD two clocks later. Half a period is a loose bound on its settling.
set_input_delay -clock CLK -max 10.0 [get_ports {DQ[*]}]
set_input_delay -clock CLK -min 2.0 [get_ports {DQ[*]}]

# Time the reset release
# RSTn is asynchronous and its release is taken by the two-register synchroniser, so only their
# recovery is timed, with the commands' budget. Removal is left out because a release that comes
# too close to the edge only costs the synchroniser one clock.
set_input_delay -clock CLK -max 6.0 [get_ports RSTn]
set_false_path -hold -from [get_ports RSTn]

# Time the macro controls
# The level shifters (at most 2.2 ns) and the wiring into the macro get 5 ns before the next
# rising edge. This leaves BL_PCG and BL_LOADB, launched on the falling edge, 5 ns of their own.
set_output_delay -clock CLK -max 5.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
