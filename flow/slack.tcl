# ------------------------------------------------------------------------------
# slack.tcl : worst setup and hold slack at each corner
# ------------------------------------------------------------------------------

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# 5 % on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late  1.05

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        puts "== corner $corner path_delay $delay"
        report_checks -corner $corner -path_delay $delay -format full -digits 3
    }
}
puts "== end"
