# trim_sar, after clock tree synthesis: read the SDC again on the built tree
# (propagated clock), then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(WIGTRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
