# montile logic constraints
#
# Times are in ps and loads in fF, the asap7 Liberty units.

current_design montile_logic

# Reference clock, 250 MHz
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# Feedback clock at each corner's shortest fb cycle
# The logic never launches a word below 5: N is 6 to 12, the band search steps
# between N and N + 1, and a self-test reaches N - 1. The shortest cycle is 5
# cycles of the ring's fastest (band 7, vctrl at the rail), from the divider
# bench, with its frequency raised by 10 % for the crossings of supply and
# temperature. The slow Liberty (SS, 0.63 V, 100 C) stands for ss_0v665_125c and
# the fast one (FF, 0.77 V, 0 C) for ff_0v735_m40c.
#   slow  4.174 GHz  5 / (1.10 * 4.174 GHz) = 1089 ps, taken as 1085 ps
#   fast  8.541 GHz  5 / (1.10 * 8.541 GHz) =  532 ps, taken as  530 ps
set fb_clk_periods [dict create slow 1085 fast 530]

# Pick the period of the corner in use
# A session with one corner sets timing_corner before it reads this file. The
# flow's own session holds both corners and takes the one in FLOW_FB_CORNER,
# the slow one by default.
if { [info exists ::timing_corner] } {
  set fb_clk_corner $::timing_corner
} elseif { [info exists ::env(FLOW_FB_CORNER)] } {
  set fb_clk_corner $::env(FLOW_FB_CORNER)
} else {
  set fb_clk_corner slow
}
if { ![dict exists $fb_clk_periods $fb_clk_corner] } {
  error "constraints: no fb_clk period for corner '$fb_clk_corner'"
}
set fb_clk_period [dict get $fb_clk_periods $fb_clk_corner]
create_clock -name fb_clk -period $fb_clk_period [get_ports fb_clk]

# Bound the crossings between the clocks
# The clocks share no phase and every signal between them passes a
# synchroniser, so no hold check applies between them. The data still gets a
# bound of one fb_clk cycle. From fb_clk, it keeps the skew across the Gray bus
# of the feedback count below one count step. Towards fb_clk, it lets the
# handshake's held words settle before the fb_clk flip-flops take them, which
# happens two fb_clk cycles after the update toggle at the earliest.
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] $fb_clk_period
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] $fb_clk_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# Leave the reset pin out of the fb_clk domain
# rst_n clears the fb_clk reset synchronisers at once, and its release reaches
# the fb_clk flip-flops only through them. Its input delay is counted against
# ref_clk, so the bound above would judge a path that carries no data.
set_false_path -from [get_ports rst_n] -to [get_clocks fb_clk]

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
