# CLOCK
create_clock -name clk -period 200 [get_ports clk]                 ;# 5 MHz
set_clock_uncertainty -setup 0.2 [get_clocks clk]                  ;# SoC clock jitter
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n}]   ;# SoC logic
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports q]            ;# comparator's output NOR, 0.84/1.68 um
set_load 0.02 [all_outputs]                                        ;# a few fF of switch logic and up to 100 um of wire

# DECISION FROM THE COMPARATOR
# q changes D after the falling clk edge and is taken on the next rising one.
set_input_delay -clock clk -clock_fall -max 80 [get_ports q]       ;# D at most 80 ns
set_input_delay -clock clk -clock_fall -min 40 [get_ports q]       ;# D at least 40 ns

# OUTPUTS TO THE MODULATOR
# Settled 50 ns after the rising edge: inside the first half-period and
# long before the phase-1 sampling instant, D after the falling edge.
set outputs [get_ports {cal swap trim[*] mod_rst_n done}]
set_output_delay -clock clk -max 150 $outputs                      ;# 200 - 50 ns
set_output_delay -clock clk -min 0 $outputs                        ;# no change before the rising edge

# RESET
# rst_n asserts asynchronously and is released through the two-flop
# synchroniser, so only its assertion is bounded here and it has no hold
# check. The release of the other registers is timed from the
# synchroniser's output as an ordinary recovery and removal path.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]     ;# every register cleared within a tenth of a clock
set_false_path -hold -from [get_ports rst_n]
