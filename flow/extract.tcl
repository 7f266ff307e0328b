# trim_sar: parasitics of the routed block at one RC corner (run by benches/flow.sh).
# OpenRCX with the platform's rules (nominal), then R and C scaled by
# WIGTRIM_RC_FACTOR: 1.11 at the slow corner (max RC), 0.89 at the fast one (min
# RC), about the spread of IHP's own RC corners. One session a corner: after a
# second extraction in the same session adjust_rc scales from the first factor.
foreach var {WIGTRIM_RESULTS WIGTRIM_RC_FACTOR WIGTRIM_SPEF RCX_RULES TYP_LIB} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "extract.tcl: $var is not set" }
}
read_liberty $::env(TYP_LIB)
read_db $::env(WIGTRIM_RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set f $::env(WIGTRIM_RC_FACTOR)
adjust_rc -res_factor $f -cc_factor $f -gndc_factor $f
write_spef $::env(WIGTRIM_SPEF)
