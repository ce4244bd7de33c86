# What each check must cover, on the committed sample library (150 C, the
# seven cells) with runs made up from its own entries, so that everything
# it holds agrees: one run taken away, one arc's constraint probes not
# planned, one pin without runs, one point of the unseen set without a run,
# each fails naming what was not covered, and nothing else does.  No
# simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify

set sample [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
set info [dict replace [lithe_verify::libinfo::read $sample] cond {corner tt vdd 1.8 temp 150}]
set inv sky130_fd_sc_hd__lpflow_clkinvkapwr_4
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

# The verifier's runs as the library's own entries: every entry of every arc.
proc runs_from_tables {info} {
    set spice {}
    dict for {cell c} [dict get $info cells] {
        set ai 0
        foreach arc [dict get $c arcs] {
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                set i 0
                foreach row [dict get $arc tables $q] {
                    set j 0
                    foreach v $row { dict set spice delay $cell $ai g${i}_$j $q $v; incr j }
                    incr i
                }
            }
            incr ai
        }
    }
    return $spice
}
set spice [runs_from_tables $info]

# The entries check's failing entries and figures: {fails {figure pass ...}}.
proc entries_verdict {info spice} {
    set e [lithe_verify::check::entries::entry_check $info $spice]
    set fails {}
    dict for {cell per} $e {
        dict for {ai m} $per {
            foreach f [dict get $m fails] { lappend fails [list $cell $ai [lindex $f 0] [lindex $f 1] [lindex $f 3]] }
        }
    }
    set R [dict create libs [list [dict create name lib entries $e]]]
    set figs [lmap f [lithe_verify::delays::figures entries $R entries entries] { expr {[lindex $f 1] ? [continue] : [lindex $f 0]} }]
    list $fails $figs
}

test coverage-entries {the entries check: every entry run passes; one entry without a run fails that entry and its arc's figure alone, named} -body {
    set all [entries_verdict $info $spice]
    dict unset spice delay $inv 0 g2_3
    list $all [entries_verdict $info $spice]
} -result [list {{} {}} [list [list [list $inv 0 cell_rise g2_3 norun] [list $inv 0 cell_fall g2_3 norun] \
    [list $inv 0 rise_transition g2_3 norun] [list $inv 0 fall_transition g2_3 norun]] [list "entries lib $inv 0"]]]

test coverage-unseen {the unseen check: a point of its set without a run is error 6025 naming the cell, arc and point, before any tool runs} -body {
    set rc [catch {lithe_verify::check::unseen::unseen_check $info $spice} msg opts]
    list $rc [lindex [dict get $opts -errorcode] 1] [regexp "cell \\S+ arc \\S+: no run at point m0_0" $msg]
} -result {1 6025 1}

test coverage-caps {the capacitance check: a pin with no run fails, named; with runs for every pin nothing fails} -body {
    set cs {}
    dict for {cell c} [dict get $info cells] {
        dict for {pin attrs} [dict get $c caps] {
            dict set cs cap $cell $pin c0 [dict create rise_capacitance [dict get $attrs rise_capacitance] fall_capacitance [dict get $attrs fall_capacitance]]
        }
    }
    set out {}
    foreach drop {0 1} {
        if {$drop} { dict unset cs cap $inv A }
        set r {}
        dict for {cell per} [lithe_verify::check::caps::cap_check $info $cs] {
            dict for {pin attrs} $per { dict for {a v} $attrs { if {![lindex $v 0]} { lappend r "$cell $pin $a" } } }
        }
        lappend out $r
    }
    set out
} -result [list {} [list "$inv A capacitance"]]

test coverage-constraints {the constraints check: a constraint arc no probe was planned for fails its entries and its midpoints, named, with nothing checked of what its tables hold} -body {
    set r [lithe_verify::check::constraints::check $info {}]
    set R [dict create libs [list [dict create name lib constraints $r]]]
    lmap f [lithe_verify::check::constraints::figures $R] { list [lindex $f 0] [lindex $f 1] }
} -result [list [list "constraints lib $latch setup_falling SLEEP_B->D" 0] [list "constraints unseen lib $latch setup_falling SLEEP_B->D" 0] \
    [list "constraints lib $latch hold_falling SLEEP_B->D" 0] [list "constraints unseen lib $latch hold_falling SLEEP_B->D" 0] \
    [list "constraints lib $latch min_pulse_width SLEEP_B->SLEEP_B" 0] [list "constraints unseen lib $latch min_pulse_width SLEEP_B->SLEEP_B" 0]]

# A kit whose 25 C Liberty gives clkinvkapwr_4's pin A no capacitance, and
# a library at 25 C with a cell the kit lacks and an arc the kit has no
# tables for (from a pin B isobufsrc_8 does not have): each named, and
# nothing else.
test coverage-kit {the kit check at a kit condition: a cell the kit lacks, an arc without kit tables and a pin capacitance the kit does not give, each named} -body {
    set real [file normalize $env(PDK_ROOT)]
    set lib [file join $real sky130A libs.ref sky130_fd_sc_hd lib]
    set klib [file join $lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set fake [file join [test_dir coverage] fakepdk]
    file delete -force $fake
    link_tree $real $fake [dict create [file join $real sky130A] deeper [file join $real sky130A libs.ref] deeper \
        [file join $real sky130A libs.ref sky130_fd_sc_hd] deeper $lib deeper $klib skip]
    set t [read_text $klib]
    set pin [drop_group $t pin A [drop_group $t cell $inv]]
    set body [string range $t {*}$pin]
    regsub {capacitance : [0-9.]+;} $body {capacitance : "none";} body
    write_script [file join $fake sky130A libs.ref sky130_fd_sc_hd lib] [file tail $klib] [string replace $t {*}$pin $body]
    set m [read_text $sample]
    set m [string map {{cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1")} {cell ("sky130_fd_sc_hd__nokit_cell")}} $m]
    set c8 [drop_group $m cell sky130_fd_sc_hd__lpflow_isobufsrc_8]
    set b8 [string range $m {*}$c8]
    regsub {related_pin : "SLEEP";} $b8 {related_pin : "B";} b8
    set p [write_script [test_dir coverage] lib25.lib [string replace $m {*}$c8 $b8]]
    set i25 [dict replace [lithe_verify::libinfo::read $p] cond {corner tt vdd 1.8 temp 25}]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $fake
    try {
        set V [dict create kit [lithe::kit::resolve sky130A tt 1.80] cells {}]
        foreach c [dict keys [dict get $i25 cells]] { dict set V cells $c mode plain }
        set k [lithe_verify::check::kit::kit_check $V $i25 {}]
    } finally {
        set env(PDK_ROOT) $saved
    }
    dict get $k missing
} -result [list {sky130_fd_sc_hd__lpflow_clkinvkapwr_4 pin A: the kit's Liberty gives no capacitance ('none')} \
    {sky130_fd_sc_hd__nokit_cell: not in the kit's Liberty} \
    {sky130_fd_sc_hd__lpflow_isobufsrc_8 B->X: the kit's Liberty has no delay tables for the arc}]

test coverage-report {a report with no figure does not pass: the verdict of a run whose checks gave nothing} -body {
    set saved $lithe_verify::registry::checks
    set lithe_verify::registry::checks {}
    try {
        list [lithe_verify::report::passes [dict create libs {}]] [llength [lithe_verify::report::figures [dict create libs {}]]]
    } finally {
        set lithe_verify::registry::checks $saved
    }
} -result {0 0}

cleanupTests
