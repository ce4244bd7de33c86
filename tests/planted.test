# Planted faults where they tell (doc/specification.md, "Planted faults"):
# a fault is a text edit confined to one arc's timing group or one pin, so
# each planted copy is verified on what the fault can move, the check that
# planted it on the fault's target alone (the checks that run no deck on
# the whole copy), and a constraint probe the rounds on the libraries ran
# (the same block in a deck of the same context) is taken from them,
# never run again.  The latch alone at 25 C on a 2x2 constraint grid
# (tests/cases/planted.tcl), verified here with every deck handed to the
# runner recorded:
#  - the planted round hands the runner no constraint probe the first
#    rounds ran, and the probes its results say it simulated are the
#    blocks of its decks;
#  - every constraint fault is caught on its own arc alone (inside the
#    margin: nothing), on points simulated or taken from simulated runs;
#  - a constraint fault's copy runs no probe on another arc or group, an
#    entry or capacitance fault's copy no deck but on its own arc or pin;
#  - every midpoint of a constraint table runs value + margin and value -
#    margin at the loads ruling the entries around it alone.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify

set dir [test_dir planted]
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
lassign [run_lithe $dir [file join $::root tests cases planted.tcl]] rc jobout
set outdir [file join $dir out planted]

# Every batch of decks handed to the runner, with its label: "verify" and
# its later rounds on the libraries, "verify (planted faults)" and its
# later rounds on the copies.
set handed {}
rename ::lithe::runner::run ::lithe::runner::run_recorded
proc ::lithe::runner::run {decks {label run} {tags {}}} {
    lappend ::handed [list $label $decks]
    tailcall ::lithe::runner::run_recorded $decks $label $tags
}

set R {}
if {$rc == 0 && [file exists [file join $outdir manifest.dict]]} {
    in_dir $dir {
        set R [dict get [lithe_verify::verify::run $outdir] results]
    }
}
set have [dict exists $R planted faults]

# A constraint deck's probes: {context {block ...}}, the context the deck
# without its probes, each block with its probe's name left out.
proc probe_blocks {text} {
    if {![regexp {^(.*\n\.control\n)(.*)(\n\.endc\n.*)$} $text -> head body tail]} { return {} }
    set blocks {}
    foreach b [lrange [split [regsub -all -line {^\* (\S+): } $body "\x01&"] \x01] 1 end] {
        regexp {^\* (\S+): } $b -> name
        lappend blocks [string map [list "* $name: " "* @: " "${name}_" "@_"] [string trimright $b \n]]
    }
    return [list "$head$tail" $blocks]
}

# The decks handed in the planted round (planted 1) or the rounds on the
# libraries (0): {id text} each.
proc handed_decks {planted} {
    set out {}
    foreach h $::handed {
        lassign $h label decks
        if {[string match "verify (planted faults)*" $label] == $planted && [string match verify* $label]} {
            lappend out {*}$decks
        }
    }
    return $out
}

# Whether a deck is a constraint probes' deck.
proc constraint_deck {text} { string match "* LITHE verifier deck: a latch's*" $text }

test planted-1 {the planted round hands the runner no constraint probe the first rounds ran (its block, name aside, in a deck of the same context); it runs some, takes others from the first rounds, and its results count as simulated the blocks of its decks} -body {
    if {!$have} { return "no verify: [string range $jobout end-600 end]" }
    set first {}
    foreach d [handed_decks 0] {
        lassign $d id text
        if {![constraint_deck $text]} continue
        lassign [probe_blocks $text] ctx blocks
        foreach b $blocks { dict set first [list $ctx $b] 1 }
    }
    set repeats 0
    set n 0
    foreach d [handed_decks 1] {
        lassign $d id text
        if {![constraint_deck $text]} continue
        lassign [probe_blocks $text] ctx blocks
        foreach b $blocks {
            incr n
            if {[dict exists $first [list $ctx $b]]} { incr repeats }
        }
    }
    set counts [expr {[dict exists $R planted probes] ? [dict get $R planted probes] : {simulated {} reused {}}}]
    list $repeats [expr {[dict size $first] > 0}] [expr {$n > 0}] [expr {[dict get $counts reused] > 0}] \
        [expr {[dict get $counts simulated] == $n}]
} -result {0 1 1 1 1}

test planted-2 {every constraint fault on its own arc alone: caught (failures on its target, none elsewhere, nor any verdict of the checks run on the whole copy), or clean inside the margin; every point it touches simulated or taken from a simulated run} -body {
    if {!$have} { return "no verify" }
    lmap f [dict get $R planted faults] {
        if {[dict get $f check] ne "constraints"} continue
        list [dict get $f name] [dict get $f expect] [dict get $f ok] [expr {[dict get $f caught] > 0}] \
            [llength [dict get $f elsewhere]] [expr {[dict get $f points] > 0 && [dict get $f simulated] == [dict get $f points]}]
    }
} -result {{setup_hold_swapped caught 1 1 0 1} {setup_rise_fall_swapped caught 1 1 0 1} {mpw_halved caught 1 1 0 1} {setup_optimistic caught 1 1 0 1} {setup_pessimistic caught 1 1 0 1} {setup_inside clean 1 0 0 1}}

# A planted round's deck id names the copy (its file), then the cell and
# what the deck runs on: verify/COPY/CELL/TIMING_TYPE/ARC/... for the
# constraints, verify/COPY/CELL/ARC/MODE/... for an arc's entries,
# verify/COPY/CELL/PIN/capacitance/... for a pin's capacitance.
test planted-3 {a constraint fault's copy hands the runner probes on its target's groups alone (setup and hold swapped: both), every other fault's copy decks on its own arc or pin alone and no constraint deck} -body {
    if {!$have} { return "no verify" }
    set info [lithe_verify::libinfo::read [file join $outdir lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set by {}
    foreach d [handed_decks 1] {
        lassign $d id text
        lassign [split $id /] - copy cell what
        dict lappend by $copy [list $cell $what [constraint_deck $text] [llength [lindex [probe_blocks $text] 1]]]
    }
    set other 0
    set probes 0
    set none {}
    foreach f [dict get $R planted faults] {
        set copy [file rootname [file tail [dict get $f path]]]
        lassign [dict get $f target] kind cell where
        set decks [expr {[dict exists $by $copy] ? [dict get $by $copy] : {}}]
        if {![llength $decks]} { lappend none [dict get $f name] }
        foreach d $decks {
            lassign $d dcell what con nb
            if {[dict get $f check] eq "constraints"} {
                # the groups whose quantities (setup_rise, ...) the target names
                set want [lmap q [lindex [dict get $f target] 3] { dict get {setup setup_falling hold hold_falling mpw min_pulse_width} [lindex [split $q _] 0] }]
                if {!$con || $dcell ne $cell || $what ni $want} { incr other $nb } else { incr probes $nb }
            } else {
                set want [expr {$kind eq "pin" ? $where : [lithe_verify::libinfo::arc_name [lindex [dict get $info cells $cell arcs] $where]]}]
                if {$con || $dcell ne $cell || $what ne $want} { incr other }
            }
        }
    }
    list $other [expr {$probes > 0}] $none
} -result {0 1 {}}

test planted-4 {every midpoint of every constraint table runs value + margin and value - margin at the distinct loads ruling the entries around it alone} -body {
    if {!$have} { return "no verify" }
    set bad {}
    set n 0
    foreach r [dict get $R libs] {
        dict for {ci m} [dict get $r constraints $latch] {
            foreach e [dict get $m unseen entries] {
                incr n
                set ruling [lsort -real -unique [lmap l [dict get $e ruling] { format %g $l }]]
                foreach role {lo hi} {
                    set loads [lsort -real -unique [lmap x [dict get $e detail] { expr {[lindex $x 0] eq $role ? [format %g [lindex $x 2]] : [continue]} }]]
                    if {$loads ne $ruling} { lappend bad [list [dict get $m timing_type] [dict get $e q] [dict get $e tag] $role $loads $ruling] }
                }
            }
        }
    }
    list $n $bad
} -result {5 {}}

cleanupTests
