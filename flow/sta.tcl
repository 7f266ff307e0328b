# trim_sar: static timing of the routed block at the slow and fast corners
# (run by benches/flow.sh after flow/extract.tcl). The SDC carries the 5%
# derate (late +5%, early -5%, cells and nets, both corners); the clock is
# propagated through the built tree; parasitics are the extracted SPEFs.
# Writes the figures (name = value) to WIGTRIM_FIGURES and a report to
# WIGTRIM_REPORT; any missing input, unexpected check_setup finding or
# unreadable figure stops with an error (non-zero exit).
foreach var {WIGTRIM_RESULTS WIGTRIM_SDC WIGTRIM_FIGURES WIGTRIM_REPORT
             WIGTRIM_SPEF_SLOW WIGTRIM_SPEF_FAST SLOW_LIB FAST_LIB} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "sta.tcl: $var is not set" }
}
set report $::env(WIGTRIM_REPORT)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(WIGTRIM_RESULTS)/6_final.odb
read_spef -corner slow $::env(WIGTRIM_SPEF_SLOW)
read_spef -corner fast $::env(WIGTRIM_SPEF_FAST)
set ::clock_tree_built 1
source $::env(WIGTRIM_SDC)

proc file_text {name} {
  set fh [open $name r]; set text [read $fh]; close $fh
  return [string trim $text]
}

# Constraint completeness: no missing delays, loops or clock problems. The
# latch on trim_en (opened by rst_n, not by a clock) is the one exception, and
# only it: its gate is the only unclocked pin allowed, and its data pin, which
# check_setup lists as unconstrained, must be timed by the SDC's bound.
proc listed {text} {
  set pins {}
  foreach line [split $text "\n"] {
    if {[string match "Warning:*" $line] || [string trim $line] eq ""} continue
    lappend pins [string trim $line]
  }
  return $pins
}
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock \
  -loops -generated_clocks > $report.check_setup
set found [file_text $report.check_setup]
if {$found ne ""} { error "check_setup: $found" }
set gates {}
set data {}
foreach latch [all_registers -level_sensitive] {
  foreach pin [get_pins -of_objects $latch -filter "direction == input"] {
    if {[get_property $pin is_clock]} { lappend gates [get_full_name $pin] }
  }
}
foreach pin [all_registers -level_sensitive -data_pins] { lappend data [get_full_name $pin] }
check_setup -verbose -no_clock > $report.no_clock
set unclocked [listed [file_text $report.no_clock]]
foreach pin $unclocked {
  if {$pin ni $gates} { error "check_setup: unclocked pin $pin is no latch gate" }
}
check_setup -verbose -unconstrained_endpoints > $report.unconstrained
set unconstrained [listed [file_text $report.unconstrained]]
foreach pin $unconstrained {
  if {$pin ni $data} { error "check_setup: unconstrained endpoint $pin" }
  set bound [get_property [get_pins $pin] slack_max]
  if {![string is double -strict $bound] || $bound > 1e6} {
    error "check_setup: the latch data pin $pin has no bound"
  }
}

proc slack {corner side} {
  set value [sta::worst_slack -scene $corner -$side]
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no $side path timed at the $corner corner (worst slack '$value')"
  }
  return $value
}
set fig {}
foreach corner {slow fast} {
  dict set fig setup_slack_${corner}_ns [slack $corner max]
  dict set fig hold_slack_${corner}_ns [slack $corner min]
}
set setup [expr {min([dict get $fig setup_slack_slow_ns], [dict get $fig setup_slack_fast_ns])}]
set hold [expr {min([dict get $fig hold_slack_slow_ns], [dict get $fig hold_slack_fast_ns])}]

# Routing: the detailed router's violations are kept as DRC markers in the database.
set block [ord::get_db_block]
set drc [$block findMarkerCategory DRC]
if {$drc eq "NULL" || $drc eq ""} { error "no DRC marker category in 6_final.odb: detailed routing not run?" }
set route_violations [$drc getMarkerCount]
set antenna_violations [check_antennas]

# Area and cells: core and die from the floorplan; cells without the fillers.
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set cells 0
set cell_area 0.0
set fill 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} { incr fill; continue }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

# The figures, and the report behind them.
set fh [open $::env(WIGTRIM_FIGURES) w]
puts $fh [format "setup_slack_ns = %.4f" $setup]
puts $fh [format "hold_slack_ns = %.4f" $hold]
puts $fh "route_violations = $route_violations"
puts $fh [format "core_area_um2 = %.1f" $core_area]
puts $fh [format "die_area_um2 = %.1f" $die_area]
puts $fh "cell_count = $cells"
close $fh

set fh [open $report w]
puts $fh "trim_sar after routing: STA at slow (1.08 V, 125 C, RC x1.11) and fast (1.32 V, -40 C, RC x0.89), 5% derate"
dict for {name value} $fig { puts $fh [format "%-24s %.4f" $name $value] }
puts $fh "route_violations         $route_violations"
puts $fh "antenna_violations       $antenna_violations"
puts $fh "max_slew_violations      [sta::max_slew_violation_count]"
puts $fh "max_cap_violations       [sta::max_capacitance_violation_count]"
puts $fh [format "core_area_um2            %.1f" $core_area]
puts $fh [format "die_area_um2             %.1f" $die_area]
puts $fh [format "cell_area_um2            %.1f" $cell_area]
puts $fh "cell_count               $cells (fillers aside: $fill)"
puts $fh "unclocked latch gates    $unclocked"
puts $fh "latch data pins bounded  $unconstrained"
close $fh
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -fields {slew cap} >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -fields {slew cap} >> $report
  report_checks -path_delay min -scenes $corner -from [get_ports lead] -format full_clock_expanded >> $report
}
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -min_period -violators >> $report
report_clock_skew >> $report
