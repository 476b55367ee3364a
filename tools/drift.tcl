#==============================================================================
# drift.tcl    Chain sensitivity drift against 27 C
#==============================================================================

namespace eval drift {}

# Sensitivity of a chain_real printout, the figure line of one run
proc drift::sensitivity {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^chain_real (\S+)(?: temp=(\S+))?: (.*)$} $line -> corner temp figures]} {
            if {![regexp {(?:^|, )sensitivity_v_per_t=([^,\s]+)} $figures -> value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "no sensitivity in '$line'"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] chain_real figure lines, one expected"
    }
    return [lindex $found 0]
}

# Drift in percent of a sensitivity against its 27 C value
proc drift::percent {sensitivity reference} {
    if {$reference <= 0 || $sensitivity <= 0} {
        error "sensitivities must be positive, not $sensitivity and $reference"
    }
    return [expr {100.0 * ($sensitivity / $reference - 1)}]
}

if {[info exists argv0] && [file tail $argv0] eq "drift.tcl"} {
    # pairs of run logs: HOT_OR_COLD REFERENCE LABEL ...
    if {[llength $argv] == 0 || [llength $argv] % 3} {
        puts stderr "usage: tclsh tools/drift.tcl LOG REFERENCE_LOG LABEL ..."
        exit 2
    }
    if {[catch {
        foreach {log reference label} $argv {
            set values {}
            foreach path [list $log $reference] {
                set channel [open $path r]
                lappend values [drift::sensitivity [read $channel]]
                close $channel
            }
            lassign $values hot cold
            puts [format "%-22s %9.4f V/T %9.4f V/T at 27 C %+8.3f %%" $label $hot $cold \
                      [drift::percent $hot $cold]]
        }
    } message]} {
        puts stderr "drift: $message"
        exit 1
    }
}
