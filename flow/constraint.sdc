# trim_sar timing constraints (ns, pF). Read by the flow at every step, again
# after the clock tree (flow/post_cts.tcl sets ::clock_tree_built), and by the
# sign-off STA of benches/flow.sh at the slow and fast corners.
current_design trim_sar

# ref_sq: comparator A's squared 500 kHz reference.
set clk_period 2000.0
create_clock -name ref_sq -period $clk_period [get_ports ref_sq]
# Setup: reference jitter and skew beyond the models; hold: 50 ps to spare.
set_clock_uncertainty -setup 0.2 [get_clocks ref_sq]
set_clock_uncertainty -hold 0.05 [get_clocks ref_sq]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers: comparator A's output inverter (NMOS W0.3, PMOS W0.6) and the
# phase flip-flop are about an sg13g2_inv_1; rst_n, trim_en and code_in come
# from the macro's pins through the top's wiring, taken as the same.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
# Loads: each output drives one or two kit sg13g2_inv_1 inputs (about 3 fF
# each) of the code complement drivers plus the bus to the arrays: 10 fF.
set_load 0.010 [all_outputs]

# lead: the phase flip-flop (sg13g2_dfrbpq_1, outside this block) is clocked
# by the same ref_sq edge at this block's pin, before this block's tree. Its
# clock-to-q: 0.105 ns at fast with no load (the least), about 0.3-0.5 ns at
# slow with the pin, wire and a slow clock edge; 1.0 ns at most.
set_input_delay -clock ref_sq -max 1.0 [get_ports lead]
set_input_delay -clock ref_sq -min 0.10 [get_ports lead]

# Outputs: the code complement inverters then the arrays, which settle over
# microseconds; 2 ns is left to the inverters and the bus.
set_output_delay -clock ref_sq -max 2.0 [all_outputs]
set_output_delay -clock ref_sq -min 0.0 [all_outputs]

# Static and asynchronous inputs, bounded but not timed against ref_sq.
# rst_n asserts asynchronously; its release reaches the registers while the
# two-flop synchroniser holds the search idle (at that edge every register but
# the synchroniser's first keeps its value). trim_en and code_in are set before
# the reset is released: trim_en is taken by a latch that is open only while
# rst_n is low, and code_in drives the code outputs combinationally in load
# mode, with no clock. A bound of 20 ns (1% of the period) keeps each of these
# paths timed; hold does not apply to them.
set static_inputs [get_ports {rst_n trim_en code_in[*]}]
set_input_delay -clock ref_sq 0.0 $static_inputs
set_max_delay 20.0 -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs
# trim_en's bound ends on the data pin of its latch, which has no timing check
# of its own (its gate is rst_n, not a clock). The latch's output (trim mode)
# changes only while rst_n is low, when every register is held in reset: its
# paths get the same bound from the latch's opening; an unclocked start has no
# hold check.
set_max_delay 20.0 -ignore_clock_latency -from [all_registers -level_sensitive]

# On-chip variation: 5% on cell and net delays, late +5% and early -5% at
# both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
