# The LITHE command set, in one place.  Each command declares its arguments
# once (define_cmd_args), parses them with parse_key_args, checks them and
# raises numbered errors, after OpenSTA's tcl/Sta.tcl.  The commands live in
# the global namespace of the user's script, as OpenSTA's do.
package provide lithe::commands 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::kit
package require lithe::design
package require lithe::cond
package require lithe::extract
package require lithe::char
package require lithe::tables
package require lithe::libwrite
package require lithe::runner
package require lithe::proc::comb_delay
package require lithe::proc::pin_cap
package require lithe::proc::latch_delay
package require lithe::proc::latch_constraint
package require lithe::proc::min_pulse_width

namespace eval lithe::commands {
    namespace import ::lithe::cmdargs::*
    variable arcs_senses {positive_unate negative_unate}
    variable timing_types {combinational rising_edge falling_edge setup_rising setup_falling
        hold_rising hold_falling min_pulse_width}
}

proc lithe::commands::log {msg} {
    puts "lithe: $msg"
    flush stdout
}

::lithe::cmdargs::define_cmd_args set_kit {kit_name [-corner corner] [-vdd volts] [-models model_lib]}
proc set_kit {args} {
    ::lithe::cmdargs::parse_key_args set_kit args keys {-corner -vdd -models}
    ::lithe::cmdargs::check_argc set_kit $args 1
    set corner [expr {[info exists keys(-corner)] ? $keys(-corner) : "tt"}]
    set vdd [expr {[info exists keys(-vdd)] ? $keys(-vdd) : 1.80}]
    ::lithe::cmdargs::check_float set_kit -vdd $vdd
    if {$vdd <= 0} { ::lithe::cmdargs::lithe_error 1201 "set_kit -vdd must be positive, got $vdd" }
    set models [expr {[info exists keys(-models)] ? $keys(-models) : ""}]
    set k [lithe::kit::resolve [lindex $args 0] [string tolower $corner] $vdd $models]
    lithe::design::set_kit $k
    lithe::commands::log "kit [dict get $k name] ($corner, $vdd V) models [dict get $k models]"
}

::lithe::cmdargs::define_cmd_args set_work_dir {dir}
proc set_work_dir {args} {
    ::lithe::cmdargs::check_argc set_work_dir $args 1
    lithe::work::set_root [lindex $args 0]
}

::lithe::cmdargs::define_cmd_args define_cell {cell_name [-netlist extracted|rc|plain]}
proc define_cell {args} {
    ::lithe::cmdargs::parse_key_args define_cell args keys {-netlist}
    ::lithe::cmdargs::check_argc define_cell $args 1
    set name [lindex $args 0]
    set mode [expr {[info exists keys(-netlist)] ? $keys(-netlist) : "extracted"}]
    ::lithe::cmdargs::check_member define_cell -netlist $mode {extracted rc plain}
    set k [lithe::design::kit]
    set kc [lithe::design::kit_cell $k $name]
    set net [lithe::extract::netlist $k $name $mode]
    lithe::design::set_cell $name [dict create name $name kit $kc net $net \
        area [lithe::design::lef_area $k $name] arcs {}]
    lithe::commands::log "cell $name: $mode netlist [dict get $net netlist][expr {$mode ne "plain" ? " (LVS: [dict get $net lvs])" : ""}]"
}

::lithe::cmdargs::define_cmd_args define_arc {cell_name -related_pin pin -pin pin [-timing_sense positive_unate|negative_unate] [-timing_type combinational|rising_edge|falling_edge|setup_rising|setup_falling|hold_rising|hold_falling|min_pulse_width] [-when condition]}
proc define_arc {args} {
    ::lithe::cmdargs::parse_key_args define_arc args keys {-related_pin -pin -timing_sense -timing_type -when}
    ::lithe::cmdargs::check_argc define_arc $args 1
    set name [lindex $args 0]
    set cell [lithe::design::cell $name]
    foreach k {-related_pin -pin} {
        if {![info exists keys($k)]} {
            ::lithe::cmdargs::lithe_error 1301 "define_arc $name: $k is required.\n  usage: [::lithe::cmdargs::cmd_usage define_arc]"
        }
    }
    set sense [expr {[info exists keys(-timing_sense)] ? $keys(-timing_sense) : ""}]
    if {$sense ne ""} {
        ::lithe::cmdargs::check_member define_arc -timing_sense $sense $lithe::commands::arcs_senses
    }
    set tt [expr {[info exists keys(-timing_type)] ? $keys(-timing_type) : "combinational"}]
    ::lithe::cmdargs::check_member define_arc -timing_type $tt $lithe::commands::timing_types
    set when [expr {[info exists keys(-when)] ? $keys(-when) : ""}]
    set kc [dict get $cell kit]
    if {$tt eq "combinational"} {
        set dirs {-related_pin input -pin output}
    } else {
        # a latch's arcs: the sense and side state follow from the latch
        if {$sense ne "" || $when ne ""} {
            ::lithe::cmdargs::lithe_error 1311 "define_arc $name $keys(-related_pin)->$keys(-pin) -timing_type $tt: -timing_sense and -when belong to combinational arcs; a $tt arc's follow from the latch"
        }
        set dirs [list -related_pin input -pin [expr {$tt in {rising_edge falling_edge} ? "output" : "input"}]]
    }
    foreach {k want} $dirs {
        set p $keys($k)
        if {$p ni [lithe::design::pins $kc $want]} {
            ::lithe::cmdargs::lithe_error 1302 "define_arc $name $k $p: the cell has no $want pin $p (inputs: [lithe::design::pins $kc input]; outputs: [lithe::design::pins $kc output])"
        }
    }
    if {$tt eq "combinational"} {
        set arc [lithe::design::make_arc $name $kc $keys(-related_pin) $keys(-pin) $sense $when]
    } else {
        set arc [lithe::design::make_seq_arc $name $kc $keys(-related_pin) $keys(-pin) $tt]
    }
    set arcs [dict get $cell arcs]
    foreach a $arcs {
        if {[dict get $a related_pin] eq $keys(-related_pin) && [dict get $a pin] eq $keys(-pin)
            && [dict get $a timing_type] eq $tt} {
            ::lithe::cmdargs::lithe_error 1303 "define_arc $name: arc $keys(-related_pin)->$keys(-pin) ($tt) is already defined"
        }
    }
    lithe::design::update_cell $name arcs [lappend arcs $arc]
}

::lithe::cmdargs::define_cmd_args set_grid {cell_name -from_kit | -index_1 slews -index_2 loads [-refine {n1 n2}] [-span {{slew_lo slew_hi} {load_lo load_hi}}] [-constraint_refine {n1 n2} | -constraint_index_1 slews -constraint_index_2 slews] [-constraint_loads loads]}
proc set_grid {args} {
    ::lithe::cmdargs::parse_key_args set_grid args keys {-index_1 -index_2 -refine -span -constraint_refine -constraint_index_1 -constraint_index_2 -constraint_loads} flags {-from_kit}
    ::lithe::cmdargs::check_argc set_grid $args 1
    set name [lindex $args 0]
    set cell [lithe::design::cell $name]
    if {[info exists flags(-from_kit)]} {
        if {[info exists keys(-index_1)] || [info exists keys(-index_2)]} {
            ::lithe::cmdargs::lithe_error 1401 "set_grid $name: give -from_kit or -index_1/-index_2, not both"
        }
        set grid [lithe::commands::kit_grid $name $cell]
    } else {
        foreach k {-index_1 -index_2} {
            if {![info exists keys($k)]} {
                ::lithe::cmdargs::lithe_error 1402 "set_grid $name: $k is required without -from_kit"
            }
            lithe::commands::check_indices $name $k $keys($k)
        }
        set grid [dict create index_1 $keys(-index_1) index_2 $keys(-index_2)]
    }
    # -refine {n1 n2}: n1 geometric points into every index_1 interval, n2
    # into every index_2 interval; every given index is kept.  Either count
    # may be a list of counts, one per interval of that index: points only
    # where the tables bend (doc/grid-refinement.md)
    if {[info exists keys(-refine)]} {
        set r [lithe::commands::refine_counts set_grid $name -refine $keys(-refine) \
            [list [expr {[llength [dict get $grid index_1]] - 1}] [expr {[llength [dict get $grid index_2]] - 1}]]]
        dict set grid index_1 [lithe::design::refine [dict get $grid index_1] [lindex $r 0]]
        dict set grid index_2 [lithe::design::refine [dict get $grid index_2] [lindex $r 1]]
    }
    # -span {{s0 s1} {c0 c1}}: of each index only the entries that bracket
    # the span, the largest at or below its low end to the smallest at or
    # above its high end: a grid whose every cell is one of the full grid's,
    # for a job that needs the tables only where a design works (the
    # monitor's paths), so that OpenSTA interpolates there as on the full
    # grid
    if {[info exists keys(-span)]} {
        set sp $keys(-span)
        if {[llength $sp] != 2 || [llength [lindex $sp 0]] != 2 || [llength [lindex $sp 1]] != 2} {
            ::lithe::cmdargs::lithe_error 1409 "set_grid $name -span '$sp': give {{slew_lo slew_hi} {load_lo load_hi}}"
        }
        foreach ix {index_1 index_2} range $sp {
            lassign $range lo hi
            ::lithe::cmdargs::check_float set_grid -span $lo
            ::lithe::cmdargs::check_float set_grid -span $hi
            set idx [dict get $grid $ix]
            if {$lo > $hi || $lo < [lindex $idx 0] || $hi > [lindex $idx end]} {
                ::lithe::cmdargs::lithe_error 1410 "set_grid $name -span: $ix's span $lo..$hi is not within its indices [lindex $idx 0]..[lindex $idx end]"
            }
            set a 0
            while {$a + 1 < [llength $idx] && [lindex $idx [expr {$a + 1}]] <= $lo} { incr a }
            set b [expr {[llength $idx] - 1}]
            while {$b > 0 && [lindex $idx [expr {$b - 1}]] >= $hi} { incr b -1 }
            if {$b == $a} { if {$b + 1 < [llength $idx]} { incr b } else { incr a -1 } }
            dict set grid $ix [lrange $idx $a $b]
        }
    }
    # -constraint_refine {n1 n2}: the same for the kit's indices of a
    # latch's setup, hold (n1 the enable's transition, n2 the data's) and
    # pulse-width tables (n1)
    if {[info exists keys(-constraint_refine)]} {
        dict set grid constraint_refine [lithe::commands::refine_counts set_grid $name -constraint_refine $keys(-constraint_refine)]
    }
    # or the constraint tables' indices themselves: index_1 the enable's
    # transition (and the pulse width's), index_2 the data's
    if {[info exists keys(-constraint_index_1)] || [info exists keys(-constraint_index_2)]} {
        foreach k {-constraint_index_1 -constraint_index_2} {
            if {![info exists keys($k)] || [info exists keys(-constraint_refine)]} {
                ::lithe::cmdargs::lithe_error 1406 "set_grid $name: give -constraint_index_1 and -constraint_index_2 together, without -constraint_refine"
            }
            lithe::commands::check_indices $name $k $keys($k)
        }
        dict set grid constraint_index_1 $keys(-constraint_index_1)
        dict set grid constraint_index_2 $keys(-constraint_index_2)
    }
    # -constraint_loads: the loads on a latch's output (pF) its constraints
    # hold at, instead of the smallest, middle and largest of index_2 (the
    # largest is the output's max_capacitance): for studies of how the
    # constraints move with the load, not for a library to sign
    if {[info exists keys(-constraint_loads)]} {
        lithe::commands::check_indices $name -constraint_loads $keys(-constraint_loads)
        set top [lindex [dict get $grid index_2] end]
        foreach v $keys(-constraint_loads) {
            if {$v > $top * (1.0 + 1e-9)} {
                ::lithe::cmdargs::lithe_error 1408 "set_grid $name -constraint_loads: load $v pF is beyond the largest index_2 ($top pF), the output's max_capacitance"
            }
        }
        dict set grid constraint_loads $keys(-constraint_loads)
    }
    lithe::design::update_cell $name grid $grid
}

# Table indices: numbers, positive and increasing, or error 1403.
proc lithe::commands::check_indices {name key values} {
    set prev -1
    foreach v $values {
        ::lithe::cmdargs::check_float set_grid $key $v
        if {$v <= $prev || $v <= 0} {
            ::lithe::cmdargs::lithe_error 1403 "set_grid $name $key: indices must be positive and increasing ($values)"
        }
        set prev $v
    }
}

# Two refinement counts {n1 n2} >= 0, or error 1405.  Given intervals
# (how many intervals index_1 and index_2 have), either may instead be a
# list of counts, one per interval of its index, or error 1407.
proc lithe::commands::refine_counts {cmd name key r {intervals {}}} {
    set ok [expr {[llength $r] == 2}]
    if {$ok} {
        foreach n $r m $intervals ix {1 2} {
            # more than one word: a count per interval; one word: a count
            if {$m ne "" && [llength $n] > 1} {
                set bad [expr {[llength $n] != $m}]
                foreach v $n {
                    if {![string is integer -strict $v] || $v < 0} { set bad 1 }
                }
                if {$bad} {
                    ::lithe::cmdargs::lithe_error 1407 "$cmd $name $key '$r': index_$ix has [expr {$m + 1}] ind[expr {$m ? "ices" : "ex"}]: give it one count >= 0[expr {$m > 1 ? ", or $m counts >= 0, one per interval" : ""}]"
                }
            } elseif {![string is integer -strict $n] || $n < 0} {
                set ok 0
            }
        }
    }
    if {!$ok} {
        ::lithe::cmdargs::lithe_error 1405 "$cmd $name $key '$r': give two counts {n1 n2} >= 0"
    }
    return $r
}

# index_1/index_2 of the cell's delay tables in the kit's Liberty (the same
# for every arc of a cell in the kit).
proc lithe::commands::kit_grid {name cell} {
    set tab [lithe::design::kit_delay_table [dict get $cell kit]]
    if {$tab ne {}} {
        return [dict create \
            index_1 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]] \
            index_2 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]]
    }
    ::lithe::cmdargs::lithe_error 1404 "set_grid $name -from_kit: the kit's Liberty has no delay table for $name"
}

::lithe::cmdargs::define_cmd_args set_temperature_sweep {{temperatures} | -from t0 -to t1 -step dt}
proc set_temperature_sweep {args} {
    ::lithe::cmdargs::parse_key_args set_temperature_sweep args keys {-from -to -step}
    if {[info exists keys(-from)] || [info exists keys(-to)] || [info exists keys(-step)]} {
        ::lithe::cmdargs::check_argc set_temperature_sweep $args 0
        foreach k {-from -to -step} {
            if {![info exists keys($k)]} {
                ::lithe::cmdargs::lithe_error 1501 "set_temperature_sweep: $k is required with -from/-to/-step"
            }
            ::lithe::cmdargs::check_float set_temperature_sweep $k $keys($k)
        }
        if {$keys(-step) <= 0 || $keys(-to) < $keys(-from)} {
            ::lithe::cmdargs::lithe_error 1502 "set_temperature_sweep: need -step > 0 and -to >= -from"
        }
        set temps {}
        # by count, so float steps cannot drop the end point
        set n [expr {int(round(($keys(-to) - $keys(-from)) / double($keys(-step))))}]
        for {set i 0} {$i <= $n} {incr i} {
            lappend temps [expr {$keys(-from) + $i * $keys(-step)}]
        }
    } else {
        ::lithe::cmdargs::check_argc set_temperature_sweep $args 1
        set temps [lindex $args 0]
        if {![llength $temps]} {
            ::lithe::cmdargs::lithe_error 1503 "set_temperature_sweep: the list of temperatures is empty"
        }
        foreach t $temps { ::lithe::cmdargs::check_float set_temperature_sweep temperature $t }
    }
    set seen {}
    foreach t $temps {
        if {$t <= -273.15} {
            ::lithe::cmdargs::lithe_error 1504 "set_temperature_sweep: $t C is at or below absolute zero (-273.15 C)"
        }
        # one library per temperature: a repeat, or two temperatures whose
        # library names collide, is refused rather than overwritten
        set tag [lithe::cond::temp_tag $t]
        if {[dict exists $seen $tag]} {
            set other [dict get $seen $tag]
            if {$other == $t} {
                ::lithe::cmdargs::lithe_error 1505 "set_temperature_sweep: temperature $t repeats $other"
            }
            ::lithe::cmdargs::lithe_error 1506 "set_temperature_sweep: $other C and $t C would both be written as the library for ${tag}C; give temperatures that differ in the first four decimals"
        }
        dict set seen $tag $t
    }
    lithe::design::set_temps $temps
}

::lithe::cmdargs::define_cmd_args set_sim_option {name value}
proc set_sim_option {args} {
    ::lithe::cmdargs::check_argc set_sim_option $args 2
    lassign $args name value
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || [regexp {\s} $value] || $value eq ""} {
        ::lithe::cmdargs::lithe_error 1601 "set_sim_option: '$name=$value' is not an ngspice option"
    }
    lithe::design::set_option $name $value
}

::lithe::cmdargs::define_cmd_args characterize {}
proc characterize {args} {
    ::lithe::cmdargs::check_argc characterize $args 0
    lithe::runner::reset_stats
    lithe::runner::phase_begin characterize
    lithe::char::characterize
    lithe::runner::phase_end
    array set s [lithe::runner::stats]
    lithe::commands::log "characterize: $s(decks) deck(s), $s(hits) from cache, $s(runs) ngspice run(s) ([format %.0f [expr {$s(run_ms) / 1000.0}]] core-s)[expr {$s(bad_entries) ? ", $s(bad_entries) bad cache entr[expr {$s(bad_entries) == 1 ? "y" : "ies"}] moved aside and rerun" : ""}]"
    dict for {tag c} [lithe::runner::costs] {
        if {[string match "characterize: *" $tag]} {
            lithe::commands::log [format "%s: %d run(s), %.1f core-s" $tag [dict get $c runs] [expr {[dict get $c ms] / 1000.0}]]
        }
    }
}

::lithe::cmdargs::define_cmd_args write_liberty {-dir dir}
proc write_liberty {args} {
    ::lithe::cmdargs::parse_key_args write_liberty args keys {-dir}
    ::lithe::cmdargs::check_argc write_liberty $args 0
    if {![info exists keys(-dir)]} {
        ::lithe::cmdargs::lithe_error 1701 "write_liberty: -dir is required"
    }
    lithe::runner::phase_begin write_liberty
    set written [lithe::libwrite::write_all $keys(-dir)]
    lithe::runner::phase_end
    foreach p $written {
        lithe::commands::log "wrote $p"
    }
}

::lithe::cmdargs::define_cmd_args verify {-dir dir [-synth_design {verilog file top module ?latch_top module? functions {function ...}}] [-latch_path {verilog file sdc file top module port_top module instance name}]}
proc verify {args} {
    ::lithe::cmdargs::parse_key_args verify args keys {-dir -synth_design -latch_path}
    ::lithe::cmdargs::check_argc verify $args 0
    if {![info exists keys(-dir)]} {
        ::lithe::cmdargs::lithe_error 1801 "verify: -dir is required"
    }
    # the designs the tool checks map and time, each a dict whose files
    # must be there before any check starts
    set designs {}
    foreach {opt k need files} {
        -synth_design synth {verilog top functions} {verilog}
        -latch_path latch_path {verilog sdc top port_top instance} {verilog sdc}
    } {
        if {![info exists keys($opt)]} continue
        set d $keys($opt)
        if {[catch {dict size $d}]} {
            ::lithe::cmdargs::lithe_error 1803 "verify: $opt '$d' is not a list of keys and values"
        }
        foreach n $need {
            if {![dict exists $d $n]} {
                ::lithe::cmdargs::lithe_error 1804 "verify: $opt lacks '$n' (it needs [join $need {, }])"
            }
        }
        foreach n $files {
            if {![file isfile [dict get $d $n]] || ![file readable [dict get $d $n]]} {
                ::lithe::cmdargs::lithe_error 1805 "verify: $opt $n [dict get $d $n] cannot be read"
            }
        }
        dict set designs $k $d
    }
    package require lithe_verify::verify
    set r [lithe_verify::verify::run $keys(-dir) $designs]
    puts [lithe::work::read_file [dict get $r report]]
    lithe::commands::log "verify: report [dict get $r report]"
    if {![dict get $r pass]} {
        ::lithe::cmdargs::lithe_error 1802 "verify: some figures miss their bound, nothing is signed off; see [dict get $r report]"
    }
    set s [dict get $r results signoff]
    lithe::commands::log "verify: signed-off libraries in [dict get $s dir]"
    dict for {cell why} [dict get $s left_out] {
        lithe::commands::log "verify: left out of the signed-off libraries: $cell ([join $why {; }])"
    }
}

::lithe::cmdargs::define_cmd_args report_interpolation {-dir dir [-kit_corners {t0 t1}] [-out dir]}
proc report_interpolation {args} {
    ::lithe::cmdargs::parse_key_args report_interpolation args keys {-dir -kit_corners -out}
    ::lithe::cmdargs::check_argc report_interpolation $args 0
    if {![info exists keys(-dir)]} {
        ::lithe::cmdargs::lithe_error 1901 "report_interpolation: -dir is required"
    }
    package require lithe_verify::interp_run
    set corners [expr {[info exists keys(-kit_corners)] ? $keys(-kit_corners) : $lithe_verify::gates::interp_corners}]
    if {[catch {llength $corners} n] || $n != 2
        || ![string is double -strict [lindex $corners 0]] || ![string is double -strict [lindex $corners 1]]
        || [lindex $corners 0] == [lindex $corners 1]} {
        ::lithe::cmdargs::lithe_error 1902 "report_interpolation -kit_corners '$corners': give two different temperatures (C), the corners the prediction is a line through"
    }
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $keys(-dir) interpolation]}]
    set R [lithe_verify::interp::audit $keys(-dir) $corners $out]
    lithe::commands::log "report_interpolation: [dict get $R points] points of [llength [dict get $R libraries]] libraries against the line through [join [lmap t [dict get $R corners] { format %g $t }] { and }] C; report [file join $out interpolation.md]"
    foreach side {under over} {
        set w [lindex [dict get $R worst $side] 0]
        if {$w eq {}} continue
        lithe::commands::log [format "report_interpolation: worst %s-guardbanding point: %s %s %s at %g C, %+.2f%%" \
            $side [dict get $w cell] [dict get $w arc] [dict get $w table] [dict get $w temp] [expr {[dict get $w error] * 100}]]
    }
}

::lithe::cmdargs::define_cmd_args report_monitor {-dir dir -paths spec_file [-kit_temperatures {t ...}] [-out dir]}
proc report_monitor {args} {
    ::lithe::cmdargs::parse_key_args report_monitor args keys {-dir -paths -kit_temperatures -out}
    ::lithe::cmdargs::check_argc report_monitor $args 0
    foreach k {-dir -paths} {
        if {![info exists keys($k)]} {
            ::lithe::cmdargs::lithe_error 1951 "report_monitor: $k is required.\n  usage: [::lithe::cmdargs::cmd_usage report_monitor]"
        }
    }
    package require lithe_verify::monitor_report
    # the kit's libraries timed beside: its tt temperatures by default
    set kt [expr {[info exists keys(-kit_temperatures)] ? $keys(-kit_temperatures) : $lithe_verify::gates::kit_temperatures}]
    foreach t $kt {
        if {![string is double -strict $t]} {
            ::lithe::cmdargs::lithe_error 1952 "report_monitor -kit_temperatures '$kt': give temperatures (C)"
        }
    }
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $keys(-dir) monitor]}]
    set R [lithe_verify::monitor::run $keys(-dir) $keys(-paths) $kt]
    set md [lithe_verify::monitor::write $R $out]
    set bad [lmap i [dict get $R items] { expr {[dict get $i ok] ? [continue] : $i} }]
    lithe::commands::log "report_monitor: [llength [dict get $R items]] path delays at [llength [dict get $R temps]] temperatures, [expr {[llength [dict get $R items]] - [llength $bad]}] within [format %g [expr {[dict get $R bound] * 100}]]%; report $md"
    foreach i $bad {
        set ws [dict get $i worst_stage]
        lithe::commands::log [format "report_monitor: FAIL %s %s at %g C: OpenSTA %s%s" [dict get $i path] [dict get $i edge] [dict get $i temp] \
            [expr {[dict get $i err] eq "" ? "or the transistor-level run has no value" : [format "%+.2f%% from the transistor level" [expr {[dict get $i err] * 100}]]}] \
            [expr {[dict size $ws] ? ", most in stage [dict get $ws inst] ([dict get $ws cell])" : ""}]]
    }
    if {![dict get $R pass]} {
        ::lithe::cmdargs::lithe_error 1953 "report_monitor: [llength $bad] path delay(s) of the run in $keys(-dir) are not within [format %g [expr {[dict get $R bound] * 100}]]% of the transistor-level runs (report $md)"
    }
    return $R
}

::lithe::cmdargs::define_cmd_args diff_run {run_a run_b [-tolerance pct] [-floor ps] [-out file] [-help]}
proc diff_run {args} {
    ::lithe::cmdargs::parse_key_args diff_run args keys {-tolerance -floor -out} flags {-help}
    package require lithe_verify::gates
    if {[info exists flags(-help)]} {
        puts "usage: [::lithe::cmdargs::cmd_usage diff_run]"
        puts "  Compares two run folders (each a run record, manifest.dict, and its libraries) entry by entry:"
        puts "  first what differs between the records, then every table with an entry moved by more than"
        puts "  max(pct of run_a's value, the floor) (default [format %g [expr {$lithe_verify::gates::diff_tolerance * 100}]]% and [format %g [expr {$lithe_verify::gates::diff_floor * 1e12}]] ps, capacitances [format %g [expr {$lithe_verify::gates::diff_cap_floor * 1e15}]] fF), then the counts;"
        puts "  every entry that differs goes to -out (default run_b/diff_run.tsv)."
        return {}
    }
    ::lithe::cmdargs::check_argc diff_run $args 2
    package require lithe_verify::diff_run
    package require lithe_verify::diff_report
    lassign $args a b
    # the defaults: the run-to-run spread of an identical deck, the
    # verifier's floors (spec/bounds.tcl, audit diff_run)
    set tol $lithe_verify::gates::diff_tolerance
    set floor $lithe_verify::gates::diff_floor
    foreach {k scale} {-tolerance 0.01 -floor 1e-12} {
        if {![info exists keys($k)]} continue
        if {![string is double -strict $keys($k)] || $keys($k) < 0} {
            ::lithe::cmdargs::lithe_error 1961 "diff_run $k '$keys($k)': give a number >= 0 ([expr {$k eq "-floor" ? "ps" : "percent"}])"
        }
        set [expr {$k eq "-floor" ? "floor" : "tol"}] [expr {$keys($k) * $scale}]
    }
    set R [lithe_verify::diff_run::compare $a $b $tol $floor $lithe_verify::gates::diff_cap_floor]
    foreach line [lithe_verify::diff_report::lines $R] { puts $line }
    set out [expr {[info exists keys(-out)] ? $keys(-out) : [file join $b diff_run.tsv]}]
    if {[catch {lithe_verify::diff_report::write_tsv $R $out} msg]} {
        ::lithe::cmdargs::lithe_error 1962 "diff_run -out $out: cannot write the TSV ($msg)"
    }
    puts "diff_run: every entry that differs in $out"
    flush stdout
    return [dict create compared [dict get $R compared] moved [llength [dict get $R moved]] \
        one_side [llength [dict get $R one_side]] no_value [llength [dict get $R no_value]] \
        index [llength [dict get $R index]] record [dict get $R record] decks [dict get $R decks] result $R]
}
