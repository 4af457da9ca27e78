# halrail_ctrl constraints

# clock at the datasheet's highest frequency, 440 kHz
set period 2272.727
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports ph]

# ph has no clocked receiver. The phase driver switches the choppers as soon
# as it moves, and the buffer then needs 0.6 us of the phase to settle, so ph
# must move within a fifth of the period after the rising clock.
set_output_delay -clock clk -max [expr {0.8 * $period}] [get_ports ph]
set_output_delay -clock clk -min 0 [get_ports ph]

# en is asynchronous to clk. Its fall clears sync1 and sync2 at once, and
# sync2 clears chopping and ph, so the assertion needs no timing. Its rise
# may come at any point of the clock, and with clk high the AND gate passes a
# short pulse. Either lands on sync1 alone, and sync2 resolves it a clock
# later before it releases the rest. No check from en (recovery, removal or
# clock gating) would hold a true requirement, so none is kept.
set_false_path -from [get_ports en]

# chop is asynchronous too, and enters the chopping flip-flop alone without a
# synchroniser. Nothing reads that flip-flop until the next rising clock, a
# whole period (2.27 us) later, which is ample time for a metastable state to
# resolve, so an input delay would be invented and a false path is right.
set_false_path -from [get_ports chop]
