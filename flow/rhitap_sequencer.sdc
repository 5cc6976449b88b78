# ----------------------------------------------------------------------------
# rhitap_sequencer.sdc -- sequencer timing into the driver's phase latches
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
# one driver latch's input and its route
set_load 0.01 $phases

# ----------------------------------------------------------------------------
# Phase latches in the driver
# ----------------------------------------------------------------------------
# Every flop launches at the falling edge, and the driver's latches take the
# phases while its dump pulse is high after the next rising edge. The driver
# bench gives the pulse in ns after that edge (latch_open_ns and
# latch_close_ns of signoff sim signoff/rhitap.toml driver --corner
# ss_cold,ff_hot, each at -20 and 85 C). Both corners share one session, so a
# phase must settle before the earliest opening and hold past the latest
# closing. The latch clocks follow the dump pulse by two inverters, so the
# closing is widened by 0.3 ns and the opening by 0.1 ns.
#                          ss_cold        ff_hot
#                          -20 C  85 C    -20 C  85 C
set latch_open  [expr {min(0.733, 0.734,  0.383, 0.406) - 0.1}]
set latch_close [expr {max(2.219, 2.193,  0.968, 1.090) + 0.3}]

set_output_delay -clock CLK -max [expr {-$latch_open}]  $phases
set_output_delay -clock CLK -min [expr {-$latch_close}] $phases

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# TEST_EN and TEST_SEL enter two-flop synchronisers, and RST_N clears flops
# directly and is released through its own synchroniser. Their paths are
# bounded to one period to keep the route short, and have no hold check.
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
