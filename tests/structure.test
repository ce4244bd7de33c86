# The shape of the code that the data flow relies on: the verifier takes
# nothing from the characteriser's definition and state, procedures are registered with
# a plan and a collect step, every user command declares its arguments.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

test structure-1 {the verifier uses none of the characteriser's stateful packages (definition, procedures, tables, writer, commands)} -body {
    set hits {}
    foreach f [glob -directory [file join $::root lib lithe_verify] *.tcl] {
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
    foreach c {set_kit set_work_dir define_cell define_arc set_grid set_temperature_sweep set_sim_option characterize write_liberty verify} {
        lappend out [list $c [regexp -all "\ndefine_cmd_args $c |::lithe::cmdargs::define_cmd_args $c " $text] \
            [regexp -all "\nproc $c \\{args\\}" $text]]
    }
    set out
} -result {{set_kit 1 1} {set_work_dir 1 1} {define_cell 1 1} {define_arc 1 1} {set_grid 1 1} {set_temperature_sweep 1 1} {set_sim_option 1 1} {characterize 1 1} {write_liberty 1 1} {verify 1 1}}

cleanupTests
