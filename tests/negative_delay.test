# Negative delays on the kit's netlist as shipped: a 1.5 ns input into
# inv_1, nor2_8 and isobufsrc_8, where the output passes its last trip
# point before the input reaches its delay trip point.  The transient runs
# on past the input's ramp, so the delay's trigger is simulated; the
# negative entries are written and the verifier's own runs agree with them
# within the entry tolerance.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir negative_delay]
lassign [run_lithe $dir [file join $::root tests cases negative_delay.tcl]] rc out
set outdir [file join $dir out negative_delay]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set arcs {sky130_fd_sc_hd__inv_1 {A Y} sky130_fd_sc_hd__nor2_8 {B Y}
    sky130_fd_sc_hd__lpflow_isobufsrc_8 {SLEEP X}}

# The cell_fall rows of an arc in a written library.
proc cell_fall_values {lib cell pin related} {
    set c [lithe::liberty::read_cell $lib $cell]
    foreach t [lithe::liberty::groups [lithe::liberty::group $c pin $pin] timing] {
        if {[lithe::liberty::attr $t related_pin] eq $related} {
            return [concat {*}[lithe::liberty::table_values [lithe::liberty::group $t cell_fall]]]
        }
    }
    return {}
}

test negative_delay-1 {the three arcs characterise without error at the 1.5 ns row and pass every figure} -body {
    set failing [lmap f [dict get $res figures] { expr {[lindex $f 1] ? [continue] : [lindex $f 0]} }]
    list $rc [regexp {Error 4201} $out] [regexp {Verdict: every figure within its bound\.} $out] $failing \
        [llength [dict get $R libs]] [signoff_audit [file join $dir out negative_delay] $R negative_delay.tcl]
} -result {0 0 1 {} 1 {}}

test negative_delay-2 {each arc has negative cell_fall entries, the most negative below -10 ps} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {cell pins} $arcs {
            lassign $pins related pin
            set v [cell_fall_values [file join $dir [dict get $r path]] $cell $pin $related]
            set neg [lmap x $v { expr {$x < 0 ? $x : [continue]} }]
            lappend out [expr {[llength $neg] > 0 && [tcl::mathfunc::min {*}$neg] < -0.010}]
        }
    }
    lsort -unique $out
} -result 1

test negative_delay-3 {every entry, the negative ones with them, within the entry tolerance of the verifier's own run; all entries checked} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {cell pins} $arcs {
            set e [dict get $r entries $cell 0]
            set share [dict get $e worst cell_fall]
            lappend out [list [expr {[dict get $e entries] == [dict get $e in_tables]}] \
                [expr {[lindex $share 0] <= 1.0}] [llength [dict get $e fails]]]
        }
    }
    lsort -unique $out
} -result {{1 1 0}}

cleanupTests
