#==============================================================================
# flow.test    Reading slack and routing violations from flow reports
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow reports.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases flow]

proc case {name} {
    flow_reports::read_text [file join $::cases $name]
}

#------------------------------------------------------------------------------
# Slack
#------------------------------------------------------------------------------

test setup_known {the worst of three paths, printed last} -body {
    flow_reports::worst_slack [case setup_slow.txt]
} -result 2.191

test hold_known {the worst of two paths, printed first} -body {
    flow_reports::worst_slack [case hold_fast.txt]
} -result 0.136

test negative {a violated slack stays negative} -body {
    flow_reports::worst_slack [case setup_violated.txt]
} -result -0.412

test worst_both_orders {the smaller slack wins in either order} -body {
    list [flow_reports::worst 2.191 -0.412] [flow_reports::worst -0.412 2.191] \
        [flow_reports::worst 0.155 0.136]
} -result {-0.412 -0.412 0.136}

test worst_none {no slack to compare fails} -body {
    flow_reports::worst
} -returnCodes error -result {no slack to compare}

test no_paths {a report without paths fails} -body {
    flow_reports::worst_slack "No paths found.\n"
} -returnCodes error -result {report has no timed paths}

test empty {an empty report fails} -body {
    flow_reports::worst_slack ""
} -returnCodes error -result {report has no slack line}

test garbled_value {a slack that is no number fails} -body {
    flow_reports::worst_slack "      2.1.9   slack (MET)\n"
} -returnCodes error -result {slack has no numeric value: '2.1.9'}

test garbled_line {a slack line of another shape fails} -body {
    flow_reports::worst_slack "[case hold_fast.txt]\n  slack (MET) 0.2\n"
} -returnCodes error -result {slack line not understood: 'slack (MET) 0.2'}

test verdict {a slack whose sign contradicts its verdict fails} -body {
    flow_reports::worst_slack "     -0.100   slack (MET)\n"
} -returnCodes error -result {slack -0.100 disagrees with its verdict MET}

test missing_report {a report that was not written fails} -body {
    case no_such_report.txt
} -returnCodes error -match glob -result {report */no_such_report.txt is missing}

#------------------------------------------------------------------------------
# Routing violations
#------------------------------------------------------------------------------

test route_clean {an empty report after a finished run counts zero} -body {
    flow_reports::route_violations [case drc_clean.txt] [case route_clean_log.txt]
} -result 0

test route_two {each violation record counts once} -body {
    flow_reports::route_violations [case drc_two.txt] [case route_two_log.txt]
} -result 2

test route_disagree {a report and a log that disagree fail} -body {
    flow_reports::route_violations [case drc_two.txt] [case route_clean_log.txt]
} -returnCodes error -result {DRC report holds 2 violations, router log 0}

test route_unfinished {a run that did not finish fails} -body {
    flow_reports::route_violations [case drc_clean.txt] [case route_unfinished_log.txt]
} -returnCodes error -result {detailed routing did not finish}

test route_no_count {a log without a violation count fails} -body {
    flow_reports::route_violations "" "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {router log has no violation count}

test route_garbled {a report of another shape fails} -body {
    flow_reports::route_violations "Tool failed before writing results\n" [case route_clean_log.txt]
} -returnCodes error -result {DRC report line not understood: 'Tool failed before writing results'}

test route_empty_log {an empty log fails} -body {
    flow_reports::route_violations [case drc_clean.txt] ""
} -returnCodes error -result {detailed routing did not finish}

#------------------------------------------------------------------------------
# Flow settings
#------------------------------------------------------------------------------

test settings_known {values come back in the order asked} -body {
    flow_reports::settings [case settings.txt] RCX_RULES SLOW_LIB_FILES
} -result {/opt/orfs/flow/platforms/sky130hd/rcx_patterns.rules /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib}

test settings_empty {a setting printed empty fails} -body {
    flow_reports::settings [case settings.txt] SLOW_LIB_FILES HOLD_SLACK_MARGIN
} -returnCodes error -result {flow setting HOLD_SLACK_MARGIN is not set}

test settings_missing {a setting that was not printed fails} -body {
    flow_reports::settings "make: *** No rule to make target\n" FAST_LIB_FILES
} -returnCodes error -result {flow setting FAST_LIB_FILES is not set}

cleanupTests
