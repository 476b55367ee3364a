#==============================================================================
# flow.tcl    Sequencer through the sky130hd flow, with slack and DRC
#==============================================================================

set flow_source [file dirname [file normalize [info script]]]
set root        [file dirname $flow_source]
source [file join $flow_source reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path lines} {
    if {[catch {flow_reports::read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] \n] end-[expr {$lines - 1}] end] \n]
}

#------------------------------------------------------------------------------
# Setup
#------------------------------------------------------------------------------

if {[llength $argv] > 1} {
    fail "usage: tclsh flow/flow.tcl ?work folder?"
}
if {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build flow]
}
set work [file normalize $work]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

#------------------------------------------------------------------------------
# Stock flow
#------------------------------------------------------------------------------

# Older results are removed first, because make would keep them when only
# the flow's own settings changed.
file mkdir $work
foreach folder {objects results logs reports} {
    file delete -force [file join $work $folder]
}

set make_command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow_source config.mk] WORK_HOME=$work NUM_CORES=2]
set make_log [file join $work make.log]
set env(TMPDIR) /tmp
set started [clock seconds]
if {[catch {exec {*}$make_command route >& $make_log}]} {
    puts stderr [tail_of $make_log 30]
    fail "stock flow failed, see $make_log"
}
puts "flow: synthesis to detailed route took [expr {[clock seconds] - $started}] s"

# Folders, Liberty and extraction rules as the flow itself used them
set names {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES}
if {[catch {
    set printed [exec {*}$make_command -s {*}[lmap name $names {string cat print- $name}] 2>@1]
    lassign [flow_reports::settings $printed {*}$names] \
        results logs reports slow_liberty fast_liberty rcx_rules
} message]} {
    fail "flow settings not read: $message"
}
set corners [dict create slow $slow_liberty fast $fast_liberty]

#------------------------------------------------------------------------------
# Routing violations
#------------------------------------------------------------------------------

if {[catch {
    flow_reports::route_violations \
        [flow_reports::read_text [file join $reports 5_route_drc.rpt]] \
        [flow_reports::read_text [file join $logs 5_2_route.log]]
} route_violations]} {
    fail $route_violations
}

#------------------------------------------------------------------------------
# Timing, one corner a session
#------------------------------------------------------------------------------

set setup_slacks {}
set hold_slacks  {}
set sta_dir [file join $work sta]
file mkdir $sta_dir
dict for {corner liberty} $corners {
    set prefix [file join $sta_dir $corner]
    file delete ${prefix}_setup.rpt ${prefix}_hold.rpt
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_ODB)     [file join $results 5_route.odb]
    set env(FLOW_SDC)     [file join $flow_source sequencer.sdc]
    set env(FLOW_RCX)     $rcx_rules
    set env(FLOW_REPORTS) $prefix
    if {[catch {
        exec openroad -exit -no_init -threads 2 [file join $flow_source sta.tcl] >& $prefix.log
    }]} {
        puts stderr [tail_of $prefix.log 20]
        fail "timing at the $corner corner failed, see $prefix.log"
    }
    if {[catch {
        lappend setup_slacks [flow_reports::worst_slack [flow_reports::read_text ${prefix}_setup.rpt]]
        lappend hold_slacks  [flow_reports::worst_slack [flow_reports::read_text ${prefix}_hold.rpt]]
    } message]} {
        fail "$corner corner: $message"
    }
    puts "flow: $corner corner setup [lindex $setup_slacks end] ns, hold [lindex $hold_slacks end] ns"
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

puts [format "setup_slack_ns = %.3f" [flow_reports::worst {*}$setup_slacks]]
puts [format "hold_slack_ns = %.3f" [flow_reports::worst {*}$hold_slacks]]
puts "route_violations = $route_violations"
