#==============================================================================
# model_bench.tcl    Block runs, transistor chain and model sweep
#==============================================================================

source [file join [file dirname [info script]] model.tcl]

set root [file normalize [pwd]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model_bench: $name is not set"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)

# "inl" leaves the transistor chain out: the block runs and the sweep alone
# decide the INL, and a fault on the INL then costs no chain run.
set mode [expr {$argc > 0 ? [lindex $argv 0] : "full"}]
if {$argc > 1 || $mode ni {full inl}} {
    puts stderr "usage: tclsh tools/model_bench.tcl ?full|inl?"
    exit 2
}

#------------------------------------------------------------------------------
# Settings
#------------------------------------------------------------------------------

set points     41
set span_t     0.04
# sequencer timing: chop edge at 2 us of a 16 us half-period
set settle_s   14e-6

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# One ngspice run in its own folder; returns its output, which must hold
# no error line.
proc simulate {name body} {
    global root work env
    set folder [file join $work $name]
    file mkdir $folder
    # A .spiceinit in the run folder hides signoff's, so its own is copied.
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        error "$name: SPICE_USERINIT_DIR is not set, so the simulator settings are unknown"
    }
    file copy -force [file join $env(SPICE_USERINIT_DIR) .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [model::deck "model $name" $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $body $root]
    close $channel

    set start [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open [file join $folder run.log] r]
    set output [read $channel]
    close $channel
    puts stderr [format "model_bench: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$status} {
        error "$name: ngspice failed: $message"
    }
    foreach line [split $output \n] {
        if {[regexp {^Error\M|simulation\(s\) aborted|failed to load} $line]} {
            error "$name: $line"
        }
    }
    return $output
}

proc block {name} {
    global root
    set channel [open [file join $root model $name.spice] r]
    set body [read $channel]
    close $channel
    return [simulate $name $body]
}

if {[catch {
    set values [dict create]

    # plate and core network
    set found [figures::parse [block plate]]
    foreach name {plate_sens_v_per_t plate_current_ua} {
        dict set values $name [figures::require $found $name]
    }
    set found [figures::parse [block core]]
    foreach name {core_gain_1k core_cin_cf core_ct_cf core_fc_hz} {
        dict set values $name [figures::require $found $name]
    }

    # transfer curves
    set curves [dict create]
    foreach name {ota_gain ota_avg} {
        block $name
        dict set curves $name [model::read_curve [file join $work $name curve.txt]]
    }

    # averager ratio from the unit counts of its netlist; the virtual-ground
    # parasitic only enters through the 80 dB loop gain, below 1e-6 of the
    # output, so it is left at zero
    set channel [open [file join $root spice averager.spice] r]
    lassign [model::units [read $channel] xcsp xcip] cs_units ci_units
    close $channel
    dict set values avg_cs_ci [expr {double($cs_units) / $ci_units}]
    dict set values avg_cp_ci 0.0

    # Transistor chain over one cycle at +40 mT, half the chain bench's run.
    # The model's own sweep cancels a residual offset in its sensitivity and
    # INL, so the model carries none.
    if {$mode eq "full"} {
        set found [figures::parse [simulate chain [model::chain_body $root]]]
        set chain_sensitivity [figures::require $found sensitivity_v_per_t]
    }
    dict set values offset_mt 0.0

    dict set values settle_s $settle_s
    dict set values points $points
    dict set values span_t $span_t
    set parameters [file join $work model_parameters.txt]
    set channel [open $parameters w]
    puts -nonewline $channel [model::parameter_text $values $curves]
    close $channel

    # The model is built in the run folder, because corners run side by side
    # and a shared build could be stale or half written.
    set build [file join $work verilator]
    exec verilator --binary --timing -Wno-fatal -Wno-lint --top-module pudspin_model \
        -Mdir $build -j 1 [file join $root model pudspin_model.sv] > [file join $work verilator.log] 2>@1
    set output [exec [file join $build Vpudspin_model] +parameters=$parameters 2>@1]
    set sweep [model::read_points $output $points]
    lassign [model::inl $sweep] inl_pct_fs worst_field
    set model_sensitivity [model::sensitivity $sweep]
    if {$mode eq "full"} {
        set error_pct [model::sensitivity_error $model_sensitivity $chain_sensitivity]
    }
} message]} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach point $sweep {
    lassign $point field vout
    puts [format "point %8.3f mT %12.6f V" [expr {1000.0 * $field}] $vout]
}
foreach name {plate_sens_v_per_t plate_current_ua core_gain_1k core_cin_cf core_ct_cf core_fc_hz} {
    puts "$name = [dict get $values $name]"
}
puts "model_sensitivity_v_per_t = $model_sensitivity"
puts "inl_worst_field_mt = [expr {1000.0 * $worst_field}]"
puts "inl_pct_fs = $inl_pct_fs"
if {$mode eq "full"} {
    puts "chain_sensitivity_v_per_t = $chain_sensitivity"
    puts "sensitivity_error_pct = $error_pct"
}
