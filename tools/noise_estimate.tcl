#==============================================================================
# noise_estimate.tcl    Dynamic range of one averaged output, estimated
#==============================================================================

source [file join [file dirname [info script]] figures.tcl]

namespace eval noise_estimate {
    variable boltzmann 1.380649e-23
    variable samples   64
    # Cs, four MIM units of 53 fF a side
    variable cs        212e-15
    variable full_scale 0.04
}

# Figures of one averaged output from the noise deck's printout. Each sample
# takes the whole core output noise (aliased) and the kT/C of Cs from both
# the sampling and the transfer phase on both sides; 64 independent samples
# are averaged.
proc noise_estimate::estimate {found} {
    variable boltzmann
    variable samples
    variable cs
    variable full_scale
    lassign [figures::require $found onoise_total_v gain_v_per_t kelvin] onoise gain kelvin
    if {$gain <= 0 || $kelvin <= 0 || $onoise < 0} {
        error "noise figures out of range: gain $gain, kelvin $kelvin, noise $onoise"
    }
    set front [expr {$onoise / $gain}]
    set ktc [expr {sqrt(4.0 * $boltzmann * $kelvin / $cs) / $gain}]
    set averaged [expr {hypot($front, $ktc) / sqrt($samples)}]
    set range [expr {20.0 * log10($full_scale / sqrt(2.0) / $averaged)}]
    return [dict create sample_front_ut [expr {1e6 * $front}] sample_ktc_ut [expr {1e6 * $ktc}] \
                noise_averaged_ut [expr {1e6 * $averaged}] dynamic_range_db $range]
}

proc noise_estimate::main {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    puts "estimate: .noise of one static phase, aliased into 64 samples, plus kT/C"
    dict for {name value} [estimate [figures::parse $text]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "noise_estimate.tcl"} {
    if {[catch {noise_estimate::main [file join $env(SIGNOFF_DIR) run.log]} message]} {
        puts stderr "noise_estimate: $message"
        exit 1
    }
}
