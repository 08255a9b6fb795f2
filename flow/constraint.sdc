# trim_ctrl constraints

current_design trim_ctrl

set clk_period 10000.0

# Create the clocks
create_clock -name CLK -period $clk_period [get_ports clk]

# START has its own edge flop (start_flag). The period only sizes the
# crossing checks, because START pulses come from the tester at any time.
create_clock -name START -period $clk_period [get_ports start]

# Bound the crossings between START and CLK
# start_flag is caught by the start_sync synchroniser, and the second
# synchroniser stage clears start_flag asynchronously. Each crossing keeps a
# 1 us bound on its wire and logic, and has no hold check.
set_max_delay 1000.0 -ignore_clock_latency -from [get_clocks START] \
    -to [all_registers -clock CLK -data_pins]
set_max_delay 1000.0 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks START]
set_false_path -hold -from [get_clocks START] -to [all_registers -clock CLK -data_pins]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks START]

# Leave start_flag to DONE untimed
# start_flag pulls DONE low as soon as a START edge is caught. The tester
# reads DONE only when a search is over, many CLK periods after START.
set_false_path -from [get_clocks START] -to [get_ports done]

# Leave TEST_EN untimed
# TEST_EN is the asynchronous reset and the mode select. It is held static
# for a whole test and for the whole of normal mode, so no path starts there.
set_false_path -from [get_ports test_en]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {test_en start cmp otrim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# Time the inputs against CLK
# cmp comes from the comparator's SR latch. The strobe rises half a period
# after the edge and the decision takes at most 1 us, so cmp settles within
# 60 % of the period.
set_input_delay -clock CLK -max [expr {0.6 * $clk_period}] [get_ports cmp]
set_input_delay -clock CLK -min 0.0 [get_ports cmp]
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports {otrim[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {otrim[*]}]

# Time the outputs against CLK
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] \
    [get_ports {code[*] half strobe done}]
set_output_delay -clock CLK -min 0.0 [get_ports {code[*] half strobe done}]

# Derate cells and nets by 5 %
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05
