# SUIL control logic constraints

current_design suil_ctrl

# Virtual clock of the radio's control registers
# The logic has no clock of its own. Its pins are timed against the 100 ns register clock that
# drives en and code and that waits on the DAC, with 20 ns in and 20 ns out for the register's
# clock-to-output and for the DAC's settling, which leaves 60 ns to the gates and their wires.
set clk_period 100.0
set io_delay 20.0
create_clock -name control_clock -period $clk_period

set_input_delay $io_delay -clock control_clock [all_inputs]
set_output_delay $io_delay -clock control_clock [all_outputs]

# Drivers and loads
# The pins are driven through sg13g2_buf_1 as in the function testbench. Select 0 and its
# complement each reach 32 transmission-gate gates of the DAC's first level, about 0.25 pF with
# the wire, and every select is given that load.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.25 [get_ports {sel[*] sel_b[*]}]
set_load 0.02 [get_ports {bias_en bias_en_b}]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
