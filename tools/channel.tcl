#==============================================================================
# channel.tcl    One Pudspin bench at one process, supply and temperature
#==============================================================================

namespace eval channel {
    # process name to the sign-off corner that carries its models
    variable corners {tt tt ss slow_cold ff fast_hot}
    variable config signoff/pudspin.toml
}

proc channel::number {name value} {
    if {![string is double -strict $value]} {
        error "$name must be a number, not '$value'"
    }
    return $value
}

# Command words for signoff sim, or an error that names the bad argument.
proc channel::command {bench process vdd temp {bfield ""}} {
    variable corners
    variable config
    if {![dict exists $corners $process]} {
        error "unknown corner '$process': use one of [join [dict keys $corners] {, }]"
    }
    set words [list signoff sim $config $bench --corner [dict get $corners $process]]
    lappend words --at vdd=[number VDD $vdd] --at temp=[number TEMP $temp]
    if {$bfield ne ""} {
        lappend words --at bfield=[number BFIELD $bfield]
    }
    return $words
}

if {[info exists argv0] && [file tail $argv0] eq "channel.tcl"} {
    if {[catch {channel::command {*}$argv} words]} {
        puts stderr "channel: $words"
        exit 2
    }
    puts [join $words]
    exit [catch {exec {*}$words >@ stdout 2>@ stderr}]
}
