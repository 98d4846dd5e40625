# Trim SAR constraints

current_design sar_trim

# comparator clock, 50 kHz
set clk_period 20000
create_clock -name clk -period $clk_period [get_ports clk]

# Propagate the clock once the tree is built, because the flow reads this file again after the tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port delays count from the rising edge, at which the comparator decides, and allow it 2 us. The
# registers move on the falling edge, half a period later.

# inputs from the comparator and the bench logic
set inputs [list [get_ports rst_n] [get_ports start] [get_ports cmp]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 2000 $inputs
set_input_delay -clock clk -min 0 $inputs

# outputs to the level shifters
set outputs [list [get_ports {trim[*]}] [get_ports done]]
set_load 0.01 $outputs
set_output_delay -clock clk -max 2000 $outputs
set_output_delay -clock clk -min 0 $outputs

# derate of 5% on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
