#==============================================================================
# loop_curves.tcl    Plate current by code and drift from plate_drift runs
#==============================================================================

namespace eval loop_curves {}

# Figure lines "plate_drift tt code=C temp=T: ..." to a list of
# {code temp plate_ua plate_27_ua drift_pct}, sorted by code and temperature.
proc loop_curves::parse {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^plate_drift tt (.*): (.*)$} $line -> settings figures]} continue
        if {![regexp {code=([0-9.]+)} $settings -> code]
            || ![regexp {temp=(-?[0-9.]+)} $settings -> temp]} {
            error "no code and temperature in '$line'"
        }
        set row [list [expr {int($code)}] [expr {double($temp)}]]
        foreach name {plate_current_ua plate_current_27_ua drift_pct} {
            if {![regexp "(?:^|, )$name=(\[^,\\s\]+)" $figures -> value]
                || ![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "no $name in '$line'"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "no plate_drift figure line at tt"
    }
    return [lsort -real -index 1 [lsort -integer -index 0 $rows]]
}

# Slope of the plate current in ppm/K between the two ends, for one code
proc loop_curves::slope {rows code} {
    set ends {}
    foreach row $rows {
        lassign $row c temp plate plate_27
        if {$c == $code && ($temp == -40 || $temp == 105)} {
            dict set ends $temp [list $plate $plate_27]
        }
    }
    if {![dict exists $ends -40.0] || ![dict exists $ends 105.0]} {
        error "code $code lacks a run at -40 C or 105 C"
    }
    lassign [dict get $ends 105.0] hot reference
    lassign [dict get $ends -40.0] cold
    return [expr {1e6 * ($hot - $cold) / $reference / 145.0}]
}

if {[info exists argv0] && [file tail $argv0] eq "loop_curves.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/loop_curves.tcl LOG DRIFT_DATA"
        exit 2
    }
    lassign $argv log data
    if {[catch {
        set channel [open $log r]
        set rows [loop_curves::parse [read $channel]]
        close $channel
        puts [format "%4s %12s %12s %12s %10s" code "-40 C (uA)" "27 C (uA)" "105 C (uA)" "ppm/K"]
        for {set code 0} {$code < 8} {incr code} {
            set values [dict create]
            foreach row $rows {
                lassign $row c temp plate plate_27
                if {$c == $code} { dict set values $temp $plate; dict set values 27 $plate_27 }
            }
            puts [format "%4d %12.3f %12.3f %12.3f %10.1f" $code [dict get $values -40.0] \
                      [dict get $values 27] [dict get $values 105.0] [loop_curves::slope $rows $code]]
        }
        # the drift is zero at 27 C by its definition
        set points {}
        foreach row $rows {
            lassign $row code temp - - drift
            if {$code in {0 4}} { lappend points [list $code $temp $drift] }
        }
        foreach code {0 4} { lappend points [list $code 27.0 0.0] }
        set channel [open $data w]
        foreach point [lsort -real -index 1 [lsort -integer -index 0 $points]] {
            puts $channel [join $point]
        }
        close $channel
    } message]} {
        puts stderr "loop_curves: $message"
        exit 1
    }
}
