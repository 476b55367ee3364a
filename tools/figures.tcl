#==============================================================================
# figures.tcl    Reads the name = value lines that ngspice prints
#==============================================================================

namespace eval figures {}

# Every "name = number" line of a simulator's output, as a dict. A line of
# that shape whose value is no finite number is an error, never a skipped
# figure.
proc figures::parse {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "figure $name has no numeric value: '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# The values of the named figures, in order; a missing one is an error.
proc figures::require {found args} {
    set values {}
    foreach name $args {
        if {![dict exists $found $name]} {
            error "figure $name was not printed"
        }
        lappend values [dict get $found $name]
    }
    return $values
}
