# tclsh tests/all.tcl: every LITHE test, with a fresh work folder (cache and
# run folders) so that CI measures real ngspice runs, not an old cache.
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
if {![info exists env(LITHE_WORK)] || $env(LITHE_WORK) eq ""} {
    set env(LITHE_WORK) [file join /tmp lithe-test-[pid]]
    file delete -force $env(LITHE_WORK)
}
file mkdir $env(LITHE_WORK)
puts "LITHE_WORK=$env(LITHE_WORK)"
file mkdir [file join $env(LITHE_WORK) tcltest]
tcltest::configure -testdir $here -tmpdir [file join $env(LITHE_WORK) tcltest] {*}$argv
tcltest::runAllTests
