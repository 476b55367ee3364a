#==============================================================================
# all.tcl    Runs every Tcl unit test of the project
#==============================================================================

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
exit [tcltest::runAllTests]
