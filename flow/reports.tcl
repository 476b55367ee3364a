#==============================================================================
# reports.tcl    Reads slack and routing violations from flow reports
#==============================================================================

namespace eval flow_reports {}

#------------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------------

proc flow_reports::read_text {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

#------------------------------------------------------------------------------
# Slack
#------------------------------------------------------------------------------

# Worst slack of an OpenSTA report_checks report, which holds one path for
# each path group. A line that mentions slack but does not parse is an error,
# so a changed report format never drops a path.
proc flow_reports::worst_slack {text} {
    if {[regexp -line {^\s*No paths found\.?\s*$} $text]} {
        error "report has no timed paths"
    }
    set worst {}
    foreach line [split $text \n] {
        if {![regexp {\mslack\M} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "slack line not understood: '[string trim $line]'"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "slack has no numeric value: '$value'"
        }
        if {($verdict eq "MET") != ($value >= 0)} {
            error "slack $value disagrees with its verdict $verdict"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "report has no slack line"
    }
    return $worst
}

# The smallest of several slacks
proc flow_reports::worst {args} {
    if {[llength $args] == 0} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$args]
}

#------------------------------------------------------------------------------
# Routing violations
#------------------------------------------------------------------------------

# Violations in the detailed router's final DRC report, one "violation type:"
# record each. The router leaves the file empty when it is clean, so its own
# log must show a finished run whose last count agrees with the report.
proc flow_reports::route_violations {report log} {
    set count 0
    foreach line [split $report \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s} $line]} {
            error "DRC report line not understood: '[string trim $line]'"
        }
    }

    if {![regexp {Complete detail routing} $log]} {
        error "detailed routing did not finish"
    }
    set counts [regexp -all -inline -line {Number of violations = (\S+?)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "router log has no violation count"
    }
    set last [lindex $counts end]
    if {![string is digit -strict $last]} {
        error "router violation count not understood: '$last'"
    }
    if {$last != $count} {
        error "DRC report holds $count violations, router log $last"
    }
    return $count
}

#------------------------------------------------------------------------------
# Flow settings
#------------------------------------------------------------------------------

# Values of the named variables from the flow's "make print-NAME" lines. A
# variable that was not printed, or printed empty, is an error.
proc flow_reports::settings {text args} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z][A-Z0-9_]*): ?(.*)$} $line -> name value]} {
            dict set found $name [string trim $value]
        }
    }
    set values {}
    foreach name $args {
        if {![dict exists $found $name] || [dict get $found $name] eq ""} {
            error "flow setting $name is not set"
        }
        lappend values [dict get $found $name]
    }
    return $values
}
