# montile logic constraints
#
# Times are in ps and loads in fF, the asap7 Liberty units.

current_design montile_logic

# Reference clock, 250 MHz
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# Feedback clock at the divider's shortest cycle
# N = 4 at 5.0 GHz, band 7 with vctrl at its rail at the fast corner
# (Feedback divider, section fb pulse and Verification).
create_clock -name fb_clk -period 800 [get_ports fb_clk]

# The two clocks share no phase. Every signal between them passes a
# synchroniser (Logic, section Clock crossings), so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

# Derate every cell and net by 5 %, early and late
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drive inputs from a small buffer of the threshold voltage in use
set input_driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $input_driver -pin Y [all_inputs]

# Load outputs with a few gate inputs and their wire
set_load 5 [all_outputs]

# Divider word against fb_clk
# The divider takes n_prog at its next fb rising edge (Feedback divider,
# section Setup and hold). Its setup is at most 29.2 ps (ss_0v665_125c). Its hold
# is -7.7 ps at ff_0v735_m40c, -11.2 ps at tt_0v70_25c and -12.8 ps at
# ss_0v665_125c, so the least negative, -7.7 ps, binds.
set_output_delay -clock fb_clk -max 29.2 [get_ports {n_prog[*]}]
set_output_delay -clock fb_clk -min 7.7 [get_ports {n_prog[*]}]

# Register port and ref_clk outputs
# Give the chip 30 % of the 4000 ps cycle on each side, which leaves 1600 ps
# for the combinational read from reg_address to reg_read_data.
set ref_outputs [get_ports {reg_read_data[*] band[*] trim[*] preset[*] locked cal_fail busy}]
set_output_delay -clock ref_clk -max 1200 $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# Register port inputs against ref_clk
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock ref_clk -max 1200 $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs

# Sampler flag and reset against ref_clk
# late comes from the sampler and rst_n from a pin. Both are asynchronous to
# the logic and pass two flip-flops inside, so the budget only bounds the wire.
set asynchronous_inputs [get_ports {late rst_n}]
set_input_delay -clock ref_clk -max 1200 $asynchronous_inputs
set_input_delay -clock ref_clk -min 0 $asynchronous_inputs
