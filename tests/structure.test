# The shape of the code that the data flow relies on: the verifier takes
# nothing from the characteriser's definition and state, procedures are registered with
# a plan and a collect step, every user command declares its arguments.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Every file of the verifier: its folder and its checks.
proc verifier_files {} {
    return [lsort [concat [glob -directory [file join $::root lib lithe_verify] *.tcl] \
        [glob -directory [file join $::root lib lithe_verify checks] *.tcl]]]
}

test structure-1 {the verifier uses none of the characteriser's stateful packages (definition, procedures, tables, writer, commands)} -body {
    set hits {}
    foreach f [verifier_files] {
        set n 0
        foreach line [split [read_text $f] \n] {
            incr n
            if {[regexp {lithe::(design|char|tables|libwrite|commands|proc)(::|\s|$)} $line]} {
                lappend hits "[file tail $f]:$n"
            }
        }
    }
    set hits
} -result {}

test structure-2 {every characterisation procedure is a file of its own, registered with a plan and a collect step} -body {
    set files [lsort [glob -tails -directory [file join $::root lib lithe procedures] *.tcl]]
    foreach f $files { package require lithe::proc::[file rootname $f] }
    set regs {}
    foreach p [lithe::char::procedures] {
        set steps [dict get $lithe::char::registry $p]
        lappend regs [list $p [llength [info commands [dict get $steps plan]]] [llength [info commands [dict get $steps collect]]]]
    }
    list $files $regs
} -result {{comb_delay.tcl latch_constraint.tcl latch_delay.tcl min_pulse_width.tcl pin_cap.tcl} {{comb_delay 1 1} {pin_cap 1 1} {latch_delay 1 1} {latch_constraint 1 1} {min_pulse_width 1 1}}}

test structure-3 {every user command is defined in commands.tcl and declares its arguments once} -body {
    set text [read_text [file join $::root lib lithe commands.tcl]]
    set out {}
    foreach c {set_kit set_work_dir define_cell define_arc set_grid set_temperature_sweep set_sim_option characterize write_liberty verify report_interpolation report_monitor} {
        lappend out [list $c [regexp -all "\ndefine_cmd_args $c |::lithe::cmdargs::define_cmd_args $c " $text] \
            [regexp -all "\nproc $c \\{args\\}" $text]]
    }
    set out
} -result {{set_kit 1 1} {set_work_dir 1 1} {define_cell 1 1} {define_arc 1 1} {set_grid 1 1} {set_temperature_sweep 1 1} {set_sim_option 1 1} {characterize 1 1} {write_liberty 1 1} {verify 1 1} {report_interpolation 1 1} {report_monitor 1 1}}

# --- the verifier's own package tree -----------------------------------------

package require lithe_verify::verify

test structure-4 {every file of lib/lithe_verify/checks is a registered check, and every registered check a file} -body {
    set files [lsort [lmap f [glob -tails -directory [file join $::root lib lithe_verify checks] *.tcl] { file rootname $f }]]
    set names [lithe_verify::registry::names]
    list [expr {[llength $files] >= 11}] [expr {$files eq [lsort $names]}] \
        [lmap n $names { expr {[lithe_verify::registry::has $n markdown] ? [continue] : $n} }]
} -result {1 1 {}}

test structure-4.1 {the report numbers its sections by the registry's order, one per check and the cache last} -body {
    set titles [lmap n [lithe_verify::registry::names] { lithe_verify::registry::attr $n title }]
    set orders [lmap n [lithe_verify::registry::names] { lithe_verify::registry::attr $n order }]
    list [expr {$orders eq [lsort -integer -unique $orders]}] [llength [lsort -unique $titles]] [llength $titles]
} -result [list 1 [llength [lithe_verify::registry::names]] [llength [lithe_verify::registry::names]]]

test structure-4.2 {a check registering without its order, title or report section, or with a step the registry does not know, is refused by number; two checks' decks with one id too} -body {
    set out {}
    foreach attrs {{title t markdown m} {order 1 markdown m} {order 1 title t} {order 1 title t markdown m judgement j}} {
        catch {lithe_verify::registry::register planted $attrs} msg
        lappend out [string range $msg 0 10]
    }
    # two planted checks giving one deck id: refused before any run
    set saved $lithe_verify::registry::checks
    try {
        set lithe_verify::registry::checks {}
        foreach n {one two} {
            lithe_verify::registry::register $n {order 1 title t markdown m jobs {apply {{V infos} { return {jobs {{verify/x "* deck"}} plan {}} }}}}
        }
        catch {lithe_verify::rounds::run {} {} {one two} planted} msg
        lappend out $msg
    } finally {
        set lithe_verify::registry::checks $saved
    }
    list $out [llength [lithe_verify::registry::names]]
} -result [list {{Error 6501:} {Error 6501:} {Error 6501:} {Error 6502:} {Error 6503: verify: checks one and two both have a deck verify/x}} [llength [lsort [glob -directory [file join $::root lib lithe_verify checks] *.tcl]]]]

# Rounds after the first: a check's more step plans from the outputs so
# far; every check's further decks of a round go in one batch, until none
# plans more; collect sees the last plan and every round's outputs.  The
# runner is stood in for (no simulator): it records each batch.
test structure-4.3 {a check's more step adds rounds: each round's decks of every check in one batch, collect given the last plan and every output; a deck id of an earlier round given again is refused by number} -body {
    set saved $lithe_verify::registry::checks
    rename ::lithe::runner::run ::lithe::runner::run_saved
    proc ::lithe::runner::run {decks {label run} {tags {}}} {
        lappend ::batches [list $label [lmap d $decks { lindex $d 0 }]]
        set r {}
        foreach d $decks { dict set r [lindex $d 0] "out [lindex $d 0]" }
        return $r
    }
    set ::batches {}
    set ::seen {}
    try {
        set lithe_verify::registry::checks {}
        # one: two more rounds (b, then e); two: one more (d)
        lithe_verify::registry::register one {order 1 title t markdown m
            jobs {apply {{V infos} { return {jobs {{verify/a "* a"}} plan p1} }}}
            more {apply {{V infos P outs} {
                if {$P eq "p1"} { return {jobs {{verify/b "* b"}} plan p2} }
                if {$P eq "p2"} { return {jobs {{verify/e "* e"}} plan p3} }
                return [list jobs {} plan $P]
            }}}
            collect {apply {{V infos P outs} { lappend ::seen one $P [lsort [dict keys $outs]]; return {} }}}}
        lithe_verify::registry::register two {order 2 title t markdown m
            jobs {apply {{V infos} { return {jobs {{verify/c "* c"}} plan q1} }}}
            more {apply {{V infos P outs} {
                if {$P eq "q1"} { return {jobs {{verify/d "* d"}} plan q2} }
                return [list jobs {} plan $P]
            }}}
            collect {apply {{V infos P outs} { lappend ::seen two $P [lsort [dict keys $outs]]; return {} }}}}
        lithe_verify::rounds::run {} {} {one two} planted
        set out [list $::batches $::seen]
        # a further round giving an id of the first again
        set lithe_verify::registry::checks {}
        lithe_verify::registry::register one {order 1 title t markdown m
            jobs {apply {{V infos} { return {jobs {{verify/a "* a"}} plan p1} }}}
            more {apply {{V infos P outs} { return {jobs {{verify/a "* a again"}} plan p2} }}}}
        catch {lithe_verify::rounds::run {} {} {one} planted} msg
        lappend out $msg
    } finally {
        set lithe_verify::registry::checks $saved
        rename ::lithe::runner::run {}
        rename ::lithe::runner::run_saved ::lithe::runner::run
    }
    set out
} -result {{{planted {verify/a verify/c}} {{planted (round 2)} {verify/b verify/d}} {{planted (round 3)} verify/e}} {one p3 {verify/a verify/b verify/c verify/d verify/e} two q2 {verify/a verify/b verify/c verify/d verify/e}} {Error 6503: verify: checks one and one both have a deck verify/a}}

# The package graph of lib/: package -> the packages its file requires; a
# name built at run time (lithe_verify::check::[...], lithe::proc::[...])
# stands for every package it can name.
proc package_graph {} {
    set files [concat [glob -directory [file join $::root lib lithe] *.tcl] \
        [glob -directory [file join $::root lib lithe procedures] *.tcl] [verifier_files]]
    set provides {}
    set texts {}
    foreach f $files {
        set t [read_text $f]
        if {![regexp -line {^package provide (\S+)} $t -> p]} continue
        dict set provides $p $f
        dict set texts $p $t
    }
    set g {}
    dict for {p t} $texts {
        dict set g $p {}
        foreach {- r} [regexp -all -inline -line {^\s*package require (\S+)} $t] {
            if {[regexp {^(.*::)\[} $r -> prefix]} {
                foreach q [dict keys $provides] {
                    if {[string match $prefix* $q]} { dict lappend g $p $q }
                }
            } elseif {[dict exists $provides $r]} {
                dict lappend g $p $r
            }
        }
    }
    return $g
}

# The cycles of a graph (dict node -> successors), each as a path: a
# depth-first walk, a node on the walk's path (state 1) met again closes one.
proc cycles {g} {
    set out {}
    set state {}
    foreach n [dict keys $g] {
        if {![dict exists $state $n]} { visit $n $g state out {} }
    }
    return $out
}
proc visit {n g statevar outvar path} {
    upvar 1 $statevar state $outvar out
    dict set state $n 1
    foreach m [expr {[dict exists $g $n] ? [dict get $g $n] : {}}] {
        if {[dict exists $state $m] && [dict get $state $m] == 1} {
            lappend out [concat [lrange $path [lsearch -exact $path $m] end] $n $m]
        } elseif {![dict exists $state $m]} {
            visit $m $g state out [concat $path $n]
        }
    }
    dict set state $n 2
}

test structure-5 {no package of lib/ requires itself through others: the require graph has no cycle; a planted cycle is found} -body {
    set g [package_graph]
    set planted [dict replace $g lithe_verify::gates [concat [dict get $g lithe_verify::gates] lithe_verify::verify]]
    list [expr {[dict size $g] > 50}] [cycles $g] [expr {[llength [cycles $planted]] > 0}]
} -result {1 {} 1}

test structure-6 {library code names no lpflow cell and no tests/ path: the designs and cells come from the job script} -body {
    set hits {}
    foreach f [concat [glob -directory [file join $::root lib lithe] *.tcl] \
            [glob -directory [file join $::root lib lithe procedures] *.tcl] [verifier_files]] {
        set n 0
        foreach line [split [read_text $f] \n] {
            incr n
            if {[regexp {lpflow|tests/} $line]} { lappend hits "[file tail $f]:$n" }
        }
    }
    set hits
} -result {}

test structure-7 {the verifier is in its own namespace tree: every package and proc of lib/lithe_verify is lithe_verify::*} -body {
    set bad {}
    foreach f [verifier_files] {
        set t [read_text $f]
        if {[file tail $f] eq "pkgIndex.tcl"} continue
        if {![regexp -line {^package provide lithe_verify::\S+} $t]} { lappend bad "[file tail $f]: package" }
        # scripts run inside a tool (set NAME { ... }) define that tool's procs
        regsub -all -line {^set \S+ \{\n(.*\n)*?\}$} $t {} t
        foreach {- p} [regexp -all -inline -line {^proc (\S+)} $t] {
            if {![string match lithe_verify::* $p]} { lappend bad "[file tail $f]: $p" }
        }
    }
    set bad
} -result {}

test structure-8 {every bound the verifier applies is read in one place: lithe::spec::get only in gates.tcl} -body {
    lmap f [verifier_files] {
        expr {[file tail $f] ne "gates.tcl" && [string match *lithe::spec::get* [read_text $f]] ? [file tail $f] : [continue]}
    }
} -result {}

test structure-9 {no verifier file is over 400 lines} -body {
    lmap f [verifier_files] {
        set n [llength [split [read_text $f] \n]]
        expr {$n > 400 ? "[file tail $f] $n" : [continue]}
    }
} -result {}

cleanupTests
