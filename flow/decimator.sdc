# Decimator on clk_dig, in phase with the modulator's clk

set period 781.25
create_clock -name clk_dig -period $period [get_ports clk_dig]

# The bit leaves the comparator 3.03 ns (ff_hot) to 25.93 ns (ss_cold) after the rising edge
# of clk, with a 1 mV input (the comparator bench, every cell extracted). The drawn level
# shifter adds 0.21 ns (ff_hot, rising) to 8.55 ns (slow nfets against fast pfets at 0 C,
# 0.9 V and vdig 1.95 V, falling), from the level_shifter bench and its crossing run.
set comparator_max 25.93
set comparator_min 3.03
set shifter_max 8.55
set shifter_min 0.21
set_input_delay -clock clk_dig -max [expr {$comparator_max + $shifter_max}] [get_ports bit_in]
set_input_delay -clock clk_dig -min [expr {$comparator_min + $shifter_min}] [get_ports bit_in]

# Reset, power-down and outputs to logic on clk_dig. ratio128 is a static strap that may change
# only while reset is asserted, so it is timed as reset is rather than left unconstrained.
set_input_delay -clock clk_dig -max [expr {0.2 * $period}] [get_ports {reset pd ratio128}]
set_input_delay -clock clk_dig -min 0 [get_ports {reset pd ratio128}]
set_output_delay -clock clk_dig -max [expr {0.2 * $period}] [get_ports {word[*] valid}]
set_output_delay -clock clk_dig -min 0 [get_ports {word[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {bit_in reset pd ratio128}]
set_load 0.01 [get_ports {word[*] valid}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
