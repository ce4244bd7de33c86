# Characterisation: definition -> decks -> cache/ngspice -> measures -> tables.
package provide lithe::char 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty
package require lithe::design
package require lithe::deck
package require lithe::runner
package require lithe::measure
package require lithe::tables
package require lithe::limits

namespace eval lithe::char {
    namespace import ::lithe::cmdargs::lithe_error
}

# Trip points and slew derate from the kit's Liberty header; never retyped.
proc lithe::char::thresholds {} {
    set path [lithe::kit::get header_lib]
    set h [lithe::liberty::read_header $path]
    set map {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        slew_lower_rise slew_lower_threshold_pct_rise slew_upper_rise slew_upper_threshold_pct_rise
        slew_lower_fall slew_lower_threshold_pct_fall slew_upper_fall slew_upper_threshold_pct_fall
        derate slew_derate_from_library
    }
    set thr {}
    dict for {k attr} $map {
        set v [lithe::liberty::attr $h $attr]
        if {![string is double -strict $v]} {
            lithe_error 4301 "kit Liberty $path has no numeric $attr in its header"
        }
        dict set thr $k $v
    }
    return $thr
}

# Supply level of each pg_pin: its voltage_map entry, with every non-zero
# level at the kit's VDD (set_kit -vdd).
proc lithe::char::supplies {kitcell} {
    set h [lithe::liberty::read_header [lithe::kit::get header_lib]]
    set vmap {}
    foreach vm [lithe::liberty::cattrs $h voltage_map] {
        dict set vmap [lindex $vm 0] [lindex $vm 1]
    }
    set out {}
    foreach pg [lithe::liberty::groups $kitcell pg_pin] {
        set pin [lindex [dict get $pg args] 0]
        set vname [lithe::liberty::attr $pg voltage_name]
        if {![dict exists $vmap $vname]} {
            lithe_error 4302 "pg_pin $pin of [lindex [dict get $kitcell args] 0]: voltage_name '$vname' has no voltage_map"
        }
        dict set out $pin [expr {[dict get $vmap $vname] > 0 ? [lithe::kit::get vdd] : 0.0}]
    }
    return $out
}

# Side-input levels from the arc's when condition ("B&!C").  Every other
# input must be named there: an unsensitised arc is an error, not a guess.
proc lithe::char::side_levels {cellname arc kitcell} {
    set vdd [lithe::kit::get vdd]
    set levels {}
    set when [dict get $arc when]
    if {$when ne ""} {
        foreach lit [split [string map {" " ""} $when] &] {
            if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $lit -> neg p]} {
                lithe_error 4303 "arc [arc_name $arc] of $cellname: when '$when' is not a conjunction of pins"
            }
            dict set levels $p [expr {$neg eq "!" ? 0.0 : $vdd}]
        }
    }
    foreach pg [lithe::liberty::groups $kitcell pin] {
        set p [lindex [dict get $pg args] 0]
        if {[lithe::liberty::attr $pg direction] ne "input" || $p eq [dict get $arc related_pin]} continue
        if {![dict exists $levels $p]} {
            lithe_error 4304 "arc [arc_name $arc] of $cellname: input $p has no level; give define_arc -when"
        }
    }
    return $levels
}

proc lithe::char::arc_name {arc} {
    return "[dict get $arc related_pin]->[dict get $arc pin]"
}

# Decks for one arc at one temperature, one per index_1 row: the models
# load once per deck and the rows spread over the cores.
proc lithe::char::arc_decks {cellname net arc grid temp} {
    set cell [lithe::design::cell $cellname]
    set kitcell [dict get $cell kit]
    set base [dict create \
        cell $cellname related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        timing_sense [dict get $arc timing_sense] netlist_mode [dict get $net mode] \
        corner [lithe::kit::get corner] temp $temp vdd [lithe::kit::get vdd] \
        extrapolated [lithe::design::extrapolated $temp] \
        models [lithe::kit::model_include [lithe::work::read_file [dict get $net netlist]]] netlist [dict get $net netlist] \
        subckt [dict get $net subckt] ports [dict get $net ports] \
        options [lithe::design::option_line] \
        supplies [supplies $kitcell] side [side_levels $cellname $arc $kitcell] \
        thr [thresholds]]
    set decks {}
    set i1 0
    foreach slew [dict get $grid index_1] {
        set points {}
        set i2 0
        foreach load [dict get $grid index_2] {
            lappend points [list $i1 $i2 $slew $load]
            incr i2
        }
        set spec [dict replace $base points $points]
        set id "$cellname/[arc_name $arc]/[dict get $net mode]/${temp}C/row$i1"
        lappend decks [list $id [lithe::deck::delay_deck $spec] $spec]
        incr i1
    }
    return $decks
}

# The plan for arcs of one cell at temperatures with a netlist: its decks,
# each a dict temp ai id text spec.  Grid size, each point against the
# cell's own limits and each deck's transient length are checked here,
# before any simulator starts.
proc lithe::char::plan_arcs {cellname net arcs grid temps} {
    set cell [lithe::design::cell $cellname]
    set kitcell [dict get $cell kit]
    set header [lithe::liberty::read_header [lithe::kit::get header_lib]]
    lithe::limits::check_grid $cellname [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]
    foreach arc $arcs {
        set lim [lithe::limits::cell_limits $kitcell $header [dict get $arc related_pin] [dict get $arc pin]]
        set i1 0
        foreach slew [dict get $grid index_1] {
            set i2 0
            foreach load [dict get $grid index_2] {
                lithe::limits::check_point $cellname [arc_name $arc] $i1 $i2 $slew $load $lim
                incr i2
            }
            incr i1
        }
    }
    set plan {}
    foreach temp $temps {
        set ai 0
        foreach arc $arcs {
            foreach d [arc_decks $cellname $net $arc $grid $temp] {
                lassign $d id text spec
                lithe::limits::check_tran "cell $cellname arc [arc_name $arc] deck $id" $text
                lappend plan [dict create temp $temp ai $ai id $id text $text spec $spec]
            }
            incr ai
        }
    }
    return $plan
}

# Measures of a plan's decks -> dict {temp {arc_index tables}} (see
# lithe::tables::from_measures).  A missing measure is error 4201.
proc lithe::char::collect_arcs {cellname arcs grid plan outputs} {
    set result {}
    foreach d $plan {
        set temp [dict get $d temp]
        set arc [lindex $arcs [dict get $d ai]]
        set raw [dict get $outputs [dict get $d id]]
        set values [lithe::measure::parse $raw]
        foreach p [dict get $d spec points] {
            lassign $p i1 i2 slew load
            foreach q {cell_rise cell_fall rise_transition fall_transition charge_rise charge_fall} {
                set edge [expr {[string match *rise $q] ? "rise" : "fall"}]
                set ctx [dict create cell $cellname arc "[arc_name $arc] ([dict get $arc timing_sense])" \
                    edge [expr {[string match charge* $q] ? "input $edge" : "output $edge ($q)"}] \
                    point "($i1,$i2) slew [lithe::deck::num $slew] ns load [lithe::deck::num $load] pF" \
                    temp $temp]
                set v [lithe::measure::require $values [lithe::deck::measure_name $q $i1 $i2] $ctx $raw]
                dict set result $temp [dict get $d ai] $q $i1 $i2 $v
            }
        }
    }
    # seconds -> library units; transitions scaled back by the derate
    set thr [thresholds]
    set out {}
    dict for {temp per_arc} $result {
        dict for {ai m} $per_arc {
            dict set out $temp $ai [lithe::tables::from_measures $m $grid $thr [lithe::kit::get vdd]]
        }
    }
    return $out
}

# Plan, run and collect arcs of one cell (the verifier's reruns at the
# kit's own points use this).
proc lithe::char::run_arcs {cellname net arcs grid temps {label run}} {
    set plan [plan_arcs $cellname $net $arcs $grid $temps]
    set outputs [lithe::runner::run [jobs $plan] $label]
    return [collect_arcs $cellname $arcs $grid $plan $outputs]
}

proc lithe::char::jobs {plan} {
    set jobs {}
    foreach d $plan { lappend jobs [list [dict get $d id] [dict get $d text]] }
    return $jobs
}

# Characterise every defined cell and arc at every temperature, storing the
# tables in lithe::tables.  Every deck of every cell is planned (and every
# limit checked) before the first simulator starts; they then run as one
# batch over the cores.
proc lithe::char::characterize {} {
    set names [lithe::design::cell_names]
    if {![llength $names]} {
        lithe_error 4307 "characterize: no cell is defined (define_cell, define_arc and set_grid first)"
    }
    set temps [lithe::design::temps]
    set plans {}
    foreach cellname $names {
        set cell [lithe::design::cell $cellname]
        if {![llength [dict get $cell arcs]]} {
            lithe_error 4305 "cell $cellname has no arcs: define_arc first"
        }
        if {![dict exists $cell grid]} {
            lithe_error 4306 "cell $cellname has no grid: set_grid first"
        }
        dict set plans $cellname [plan_arcs $cellname [dict get $cell net] [dict get $cell arcs] [dict get $cell grid] $temps]
    }
    set all {}
    dict for {cellname plan} $plans { lappend all {*}[jobs $plan] }
    set outputs [lithe::runner::run $all characterize]
    dict for {cellname plan} $plans {
        set cell [lithe::design::cell $cellname]
        set r [collect_arcs $cellname [dict get $cell arcs] [dict get $cell grid] $plan $outputs]
        dict for {temp per_arc} $r {
            lithe::tables::store $cellname $temp $per_arc
        }
    }
}
