# ----------------------------------------------------------------------------
# rhitap_sequencer.sdc -- sequencer timing into the driver's retiming flops
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------
set period 27.78

create_clock -name CLK -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set phases [get_ports {steer_g1[*] steer_g2[*] steer_g3[*] dump[*] read[*] clear[*] last_read}]
set asynchronous [get_ports {RST_N TEST_EN TEST_SEL[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous
# one driver flop's pass gate and its route
set_load 0.01 $phases

# ----------------------------------------------------------------------------
# Retiming flops in the driver
# ----------------------------------------------------------------------------
# The driver's flops take each phase from CLK+0.59 to CLK+0.77 ns at ss_cold
# and from CLK+0.38 to CLK+0.49 ns at ff_hot (driver bench), each window
# widened by 0.1 ns. Both corners share one session, and a phase must settle
# before the earlier start and hold past the later end. This block is clocked
# by the driver's CLKS, which lags CLK by up to 0.92 ns (clk_to_clks_ns at
# ss_cold). Setup takes that lag off the start, and hold takes no credit for it.
set window_start [expr {min(0.59, 0.38) - 0.1}]
set window_end   [expr {max(0.77, 0.49) + 0.1}]
set clks_lag     0.92

set_output_delay -clock CLK -max [expr {$clks_lag - $window_start}] $phases
set_output_delay -clock CLK -min [expr {-$window_end}]              $phases

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# TEST_EN and TEST_SEL enter two-flop synchronisers, and RST_N clears flops
# directly and is released through its own synchroniser. Their paths are
# bounded to one period to keep the route short, and have no hold check.
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
