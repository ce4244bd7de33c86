# The monitor's timed-path decks and their figures (report_monitor): the
# whole module of the design at transistor level, the chain from the input
# port to the end found through each cell's function, the side inputs tied
# to constants that let it through.
package provide lithe_verify::monitor_path 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::measure
package require lithe::thresholds
package require lithe_verify::monitor_decks

namespace eval lithe_verify::monitor_decks {}

# The chain of a path through module M (lithe_verify::verilog's): from the
# input port to the end (a port, or INSTANCE/PIN of an instance's input).
# -> list of stages {inst cell in_pin out_pin in_net out_net sense}; the
# side inputs of each stage must be constants that let it through.
proc lithe_verify::monitor_decks::chain {info M path what} {
    set input [dict get $path input]
    set end [dict get $path end]
    if {[dict get $M ports $input] ne "input"} {
        lithe_error 6830 "monitor: $what: $input is not an input port of the module"
    }
    set end_inst ""
    if {[regexp {^([^/]+)/([^/]+)$} $end -> end_inst end_pin]} {
        set found 0
        foreach i [dict get $M insts] {
            if {[dict get $i name] eq $end_inst && [dict exists $i conns $end_pin]} { set found 1 }
        }
        if {!$found} { lithe_error 6831 "monitor: $what: the end $end is no connected pin of an instance of the module" }
    } elseif {![dict exists $M ports $end] || [dict get $M ports $end] ne "output"} {
        lithe_error 6832 "monitor: $what: the end $end is neither an output port nor INSTANCE/PIN"
    }
    set stages [walk $info $M $input $end_inst [expr {$end_inst ne "" ? $end_pin : $end}] {} $what]
    if {$stages eq "none"} {
        lithe_error 6833 "monitor: $what: no chain of cells leads from $input to $end"
    }
    return $stages
}

proc lithe_verify::monitor_decks::walk {info M net end_inst end_x seen what} {
    foreach i [dict get $M insts] {
        set name [dict get $i name]
        if {$end_inst ne "" && $name eq $end_inst && [dict exists $i conns $end_x] && [dict get $i conns $end_x] eq $net} {
            return {}
        }
        if {$name in $seen} continue
        set cell [cell_of $info [dict get $i cell] $what]
        dict for {pin n} [dict get $i conns] {
            if {$n ne $net || $pin ni [dict get $cell inputs]} continue
            dict for {out func} [dict get $cell functions] {
                if {![dict exists $i conns $out]} continue
                set onet [dict get $i conns $out]
                set side {}
                foreach s [dict get $cell inputs] {
                    if {$s eq $pin} continue
                    set c [expr {[dict exists $i conns $s] ? [dict get $i conns $s] : ""}]
                    if {$c ni {1'b0 1'b1}} {
                        lithe_error 6834 "monitor: $what: side input $s of $name ([dict get $i cell]) is [expr {$c eq "" ? "not connected" : "the net $c"}]; a path's side inputs are tied to constants"
                    }
                    dict set side $s [expr {$c eq "1'b1"}]
                }
                set sense [lithe::func::sense_under $func $pin $side]
                if {$sense eq "none"} {
                    lithe_error 6835 "monitor: $what: $name ([dict get $i cell]): $out = $func does not depend on $pin with its side inputs at {$side}; the ties block the path"
                }
                set st [list $name [dict get $i cell] $pin $out $net $onet $sense]
                if {$end_inst eq "" && $onet eq $end_x} { return [list $st] }
                set rest [walk $info $M $onet $end_inst $end_x [concat $seen $name] $what]
                if {$rest ne "none"} { return [concat [list $st] $rest] }
            }
        }
    }
    return none
}

# The path deck at the library's temperature: the whole module, the input
# rising then falling.  nets: cell -> {netlist subckt ports}; path: the
# spec's record (input end input_transition wire_load load, pF and ns).
# -> {text plan}: plan dict stages (chain's) measures {edge k kind m}
# levels {edge m want}.
proc lithe_verify::monitor_decks::path_deck {info pname M path nets models options cond verilog} {
    variable tstep
    variable t_rise
    variable half
    set what "path $pname at [g [dict get $info temp]] C"
    set stages [chain $info $M $path $what]
    set vdd [dict get $info vdd]
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set input [dict get $path input]
    set cells [lsort -unique [lmap i [dict get $M insts] { dict get $i cell }]]
    set includes {}
    foreach c $cells {
        cell_of $info $c $what
        if {![dict exists $nets $c]} {
            lithe_error 6836 "monitor: $what: no netlist for cell $c"
        }
        lappend includes ".include \"[dict get $nets $c netlist]\""
    }
    set xs {}
    foreach i [dict get $M insts] {
        lappend xs [x_line [dict get $i name] $info [dict get $i cell] [dict get $nets [dict get $i cell]] [dict get $i conns] $what]
    }
    set caps {}
    dict for {n c} [dict get $path wire_load] {
        if {![dict exists $M wires $n] && ![dict exists $M ports $n]} {
            lithe_error 6837 "monitor: $what: wire_load names $n, which is no net of the module"
        }
        lappend caps "Cw_$n $n 0 [g [expr {$c * 1e-12}]]"
    }
    dict for {p c} [dict get $path load] {
        if {![dict exists $M ports $p] || [dict get $M ports $p] ne "output"} {
            lithe_error 6838 "monitor: $what: load names $p, which is no output port of the module"
        }
        lappend caps "Cl_$p $p 0 [g [expr {$c * 1e-12}]]"
    }
    set slew [dict get $path input_transition]
    set tr(rise) [expr {[lithe::thresholds::ramp $thr rise $slew] * 1e-9}]
    set tr(fall) [expr {[lithe::thresholds::ramp $thr fall $slew] * 1e-9}]
    set t_fall [expr {$t_rise + $half}]
    set tstop [expr {$t_fall + $half}]
    set meas {}
    set plan_m {}
    set plan_l {}
    foreach edge {rise fall} {
        set dir $edge
        set in_level [expr {$vdd * [dict get $thr in_$edge]}]
        set k 0
        foreach st $stages {
            incr k
            lassign $st inst cell pin out in_net out_net sense
            if {$sense eq "negative_unate"} { set dir [expr {$dir eq "rise" ? "fall" : "rise"}] }
            set w [dict create cell $cell arc "$pname stage $k ($inst $pin->$out)" edge "input $edge" point "net $out_net" cond $cond]
            set a [lithe::measure::trig_targ a_${edge}_$k [list v($input) $in_level $edge] \
                [list v($out_net) [expr {$vdd * [dict get $thr out_$dir]}] $dir] 1.0 $w]
            lassign [lithe::thresholds::slew_levels $thr $dir] la lb
            set s [lithe::measure::trig_targ s_${edge}_$k [list v($out_net) [expr {$vdd * $la}] $dir] \
                [list v($out_net) [expr {$vdd * $lb}] $dir] [expr {1.0 / [dict get $thr derate]}] $w]
            lappend meas [lithe::measure::emit $a] [lithe::measure::emit $s]
            lappend plan_m [list $edge $k arrival $a] [list $edge $k slew $s]
        }
        # the end settled before the next edge (the run's end)
        set at [expr {($edge eq "rise" ? $t_fall : $tstop) - 10e-12}]
        set l [lithe::measure::find_at l_$edge v($out_net) $at 1.0 \
            [dict create cell $cell arc "$pname end" edge "input $edge" point "[g $at] s" cond $cond]]
        lappend meas [lithe::measure::emit $l]
        lappend plan_l [list $edge $l [expr {$dir eq "rise" ? $vdd : 0.0}]]
    }
    set text [fill monitor_path.sp [dict create PATH $pname MODULE $pname \
        VERILOG [file tail $verilog] TEMP [g [dict get $info temp]] COND $cond INPUT $input \
        END [dict get $path end] T_RISE [g $t_rise] T_FALL [g $t_fall] SLEW "$slew ns" \
        MODELS $models INCLUDES [join $includes \n] OPTIONS $options \
        RAILS [rails $info $cells] VDD [g $vdd] \
        T_RISE_END [g [expr {$t_rise + $tr(rise)}]] T_FALL_END [g [expr {$t_fall + $tr(fall)}]] \
        INSTANCES [join $xs \n] CAPS [join $caps \n] \
        TSTEP [g [expr {$tstep * 1e12}]]p TSTOP [g $tstop] MEASURES [join $meas \n]]]
    check_length "monitor: $what" $text
    return [list $text [dict create stages $stages measures $plan_m levels $plan_l vdd $vdd]]
}

# A path's figures from its run: per input edge, delay (the input's
# crossing to the end's, s) and per stage {inst cell arrival slew delay}.
# An end not settled at its level (2% of VDD) is an error.
proc lithe_verify::monitor_decks::path_figures {plan output what} {
    set values [lithe::measure::parse $output]
    set vdd [dict get $plan vdd]
    foreach l [dict get $plan levels] {
        lassign $l edge m want
        set v [lithe::measure::value $m $values $output]
        if {abs($v - $want) > 0.02 * $vdd} {
            lithe_error 6839 "monitor: $what: after the input's $edge the path's end is at [g $v] V, not settled at [g $want] V"
        }
    }
    set out {}
    foreach edge {rise fall} {
        set prev 0.0
        set st {}
        foreach p [dict get $plan measures] {
            lassign $p e k kind m
            if {$e ne $edge} continue
            dict set v_$kind $k [lithe::measure::value $m $values $output]
        }
        set k 0
        foreach s [dict get $plan stages] {
            incr k
            set a [dict get $v_arrival $k]
            lappend st [dict create inst [lindex $s 0] cell [lindex $s 1] arrival $a \
                slew [dict get $v_slew $k] delay [expr {$a - $prev}]]
            set prev $a
        }
        dict set out $edge [dict create delay $prev stages $st]
        unset v_arrival v_slew
    }
    return $out
}
