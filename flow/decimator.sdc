# Decimator on clk_dig, in phase with the modulator's clk

set period 781.25
create_clock -name clk_dig -period $period [get_ports clk_dig]

# The bit leaves the comparator 1.8 ns (ff_hot) to 21.1 ns (ss_cold) after the rising edge, as
# measured in the design note "Comparator decision time at 0.9 V". The level shifter adds at
# most 50 ns, the bound in "RTO delta-sigma modulator: architecture" (Blocks), and has no
# measured lower bound yet, so the hold side takes the comparator alone.
set comparator_max 21.1
set comparator_min 1.8
set shifter_max 50.0
set_input_delay -clock clk_dig -max [expr {$comparator_max + $shifter_max}] [get_ports bit_in]
set_input_delay -clock clk_dig -min $comparator_min [get_ports bit_in]

# Reset and outputs to logic on clk_dig
set_input_delay -clock clk_dig -max [expr {0.2 * $period}] [get_ports reset]
set_input_delay -clock clk_dig -min 0 [get_ports reset]
set_output_delay -clock clk_dig -max [expr {0.2 * $period}] [get_ports {word[*] valid}]
set_output_delay -clock clk_dig -min 0 [get_ports {word[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {bit_in reset}]
set_load 0.01 [get_ports {word[*] valid}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
