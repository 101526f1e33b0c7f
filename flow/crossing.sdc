# read after constraints.sdc in the sign-off timing only
# the Gray count must reach gray_meta within one clk_div period, so that a sample mixes no two
# counts, and the clock groups would cut that path: the crossing gets a bound of its own instead
unset_clock_groups -asynchronous -name unrelated
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_div]
