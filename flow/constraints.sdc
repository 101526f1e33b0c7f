current_design elvnr_band_search

set ref_period 25.0
set div_period 8.0
set io_fraction 0.2

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]

# the divided VCO clock is unrelated to the reference, and every crossing has a synchroniser
# the sign-off timing replaces the groups by a bound on the Gray count (crossing.sdc)
set_clock_groups -name unrelated -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

# ports, all in the reference domain
set inputs [get_ports {rst_n start target[*] tolerance[*]}]
set_input_delay [expr {$ref_period * $io_fraction}] -clock clk_ref $inputs
set_output_delay [expr {$ref_period * $io_fraction}] -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
