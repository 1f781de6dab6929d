# pll_logic timing constraints (ps, fF)

current_design pll_logic

# Declare the clocks
# Both clocks run at 400 MHz at most (fb is 6.4 GHz / 16). The 2200 ps period times them 12%
# faster, which covers the reference's jitter, fb's overshoot while the loop acquires, and the
# gap of a few tens of ps between the flow's own timing and a flat sign-off timing.
set clock_period 2200
create_clock -name ref -period $clock_period [get_ports ref_clock]
create_clock -name fb -period $clock_period [get_ports fb]

# Separate the clock domains
# Only two-flop synchronisers and the Gray count cross between ref and fb.
set_clock_groups -asynchronous -group {ref} -group {fb}

# Exclude the asynchronous reset
# reset is synchronised on the ref side and released only while fb is stopped.
set_false_path -from [get_ports reset]

# Budget the TDC code
# q comes from the TDC's retime flops, clocked about 20 ps after fb falls, and a TSPC flop
# adds 15 to 40 ps to its output.
set_input_delay -clock fb -clock_fall -max 60 [get_ports {q[*]}]
set_input_delay -clock fb -clock_fall -min 20 [get_ports {q[*]}]
set_input_transition 25 [get_ports {q[*]}]

# Budget the register port
# The host drives addr, wdata and we from its own flops on the reference and reads rdata
# within the same cycle. A fifth of the period is left to its wiring and logic.
set host_delay 440
set_input_delay -clock ref -max $host_delay [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref -min 20 [get_ports {addr[*] wdata[*] we}]
set_input_transition 25 [get_ports {addr[*] wdata[*] we reset}]
set_output_delay -clock ref -max $host_delay [get_ports {rdata[*] locked cal_error}]
set_output_delay -clock ref -min 0 [get_ports {rdata[*] locked cal_error}]
set_load 2.0 [get_ports {rdata[*] locked cal_error}]

# Budget the oscillator controls
# band, en and div_rst change on the reference and fine on fb. The switch gates behind them
# settle in a few ps, so 200 ps is kept for the wire and the block's input stage.
set_output_delay -clock ref -max 200 [get_ports {band[*] en div_rst}]
set_output_delay -clock ref -min 0 [get_ports {band[*] en div_rst}]
set_output_delay -clock fb -max 200 [get_ports {fine[*]}]
set_output_delay -clock fb -min 0 [get_ports {fine[*]}]

# Load the oscillator controls
# Each load is the gate of the switches behind the pin at 0.055 fF a fin (0.11 fF a fin at
# 40 nm length) and 1 fF of wire to the block. band[k] drives the three banks' switches of
# 4 x 2^k fins and their 40 nm pull-ups. fine[k] drives its bit's NAND, 2 fins up to bit 5 and
# then 4, 8, 16 and 32. en drives about 30 fins in the DAC, ring and TDC, div_rst 2 fins.
set_load 1.99 [get_ports {band[0]}]
set_load 2.65 [get_ports {band[1]}]
set_load 3.97 [get_ports {band[2]}]
set_load 6.61 [get_ports {band[3]}]
set_load 11.9 [get_ports {band[4]}]
set_load 22.5 [get_ports {band[5]}]
set_load 1.11 [get_ports {fine[0] fine[1] fine[2] fine[3] fine[4] fine[5]}]
set_load 1.22 [get_ports {fine[6]}]
set_load 1.44 [get_ports {fine[7]}]
set_load 1.88 [get_ports {fine[8]}]
set_load 2.76 [get_ports {fine[9]}]
set_load 2.65 [get_ports {en}]
set_load 1.11 [get_ports {div_rst}]

# Derate on-chip variation
# The flow loads both corners, so the derate applies to each.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
