# Kiestep control logic: 100 MHz, timed at the slow and fast corners with a 5 % derate.
current_design kiestep_ctrl

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host inputs (RST_N, START): launched by the host's registers on the same clock.
set_input_delay -max 2.0 -clock clk [get_ports {rst_n start}]
set_input_delay -min 0.2 -clock clk [get_ports {rst_n start}]

# Comparator decisions. Each comparator resets while CLK is high and decides after CLK falls, and its
# set-reset latch holds the decision through the next high phase. Earliest change: CLK falls at
# 5 ns, plus the comparator's fastest decision and its output buffer (0.4 ns, fast corner). Latest:
# 5 ns, plus the slowest decision at the slow corner (benches/comp.sp, t_dec_ns: 1.91 ns for 1 mV
# over the mismatch samples, schematic) with 0.85 ns more for smaller overdrives, plus 0.5 ns for
# the comparator clock's gate and the output buffer: 8.3 ns. A slower comparator must move this line
# with it.
set_input_delay -max 8.3 -clock clk [get_ports {cth czc}]
set_input_delay -min 5.4 -clock clk [get_ports {cth czc}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Outputs go to the analog blocks' kit buffers, inside the same clock cycle with margin.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
