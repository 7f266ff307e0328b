# trim_sar, before detailed routing: filler cells (no decaps) in every gap, so
# that the detailed router sees them and the routed result is final.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
