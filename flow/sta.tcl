#==============================================================================
# sta.tcl    Times the routed sequencer at one Liberty corner
#==============================================================================

# Design
foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db  $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Derate
# Set again after the SDC, so that the figures hold at 5% whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Parasitics
# The platform's OpenRCX rules hold a single nominal corner, so both Liberty
# corners see the same wire loads.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $::env(FLOW_RCX)

# Reports
check_setup -verbose
report_checks -path_delay max -digits 3 -fields {slew cap} > $::env(FLOW_REPORTS)_setup.rpt
report_checks -path_delay min -digits 3 -fields {slew cap} > $::env(FLOW_REPORTS)_hold.rpt
