# Characterisation: the registry of procedures and the driver that runs
# them.  A procedure (one file in procedures/) registers two steps:
#   plan CTX STATE    -> {DECKS STATE}   the decks of the next round, each
#                        a dict id text; none when the procedure is done
#                        (a bisection plans round after round)
#   collect CTX STATE -> CONTRIBUTION    Liberty groups for the cell
# CTX describes one cell at one operating condition (see context); STATE is
# the procedure's own, and the driver puts the outputs of its last round's
# decks into it under `outputs` (id -> ngspice's filtered output) before
# the next plan or the collect.  A plan step that has no decks yet because
# it starts from another condition's result (the latch's searches start
# from the neighbouring temperatures') returns none with `wait` set in its
# state: it is planned again once some other procedure of the cell is
# done.  Its CTX carries peers: for the same cell and procedure at every
# condition of the run, condition key -> dict cond (the record) done (0 or
# 1) and, once done, state (its final state).
# A contribution is a dict of:
#   templates  name -> lu_table_template group (library level)
#   cell       Liberty items for the cell group
#   pins       pin -> Liberty items for that pin group
#   limits     pin -> {max_capacitance v max_transition v}
#              (lithe::delaytab::output_limits)
#   notes      lines for the library's header comment (how a figure is
#              defined)
#   defines    {attribute group type} of LITHE's own attributes the items
#              carry, declared at library level by define
# Every round runs the decks of every cell, condition and procedure as one
# batch; the first round is planned whole, and every limit checked, before
# any simulator starts.
package provide lithe::char 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty
package require lithe::design
package require lithe::cond
package require lithe::thresholds
package require lithe::runner
package require lithe::tables
package require lithe::limits

namespace eval lithe::char {
    namespace import ::lithe::cmdargs::lithe_error
    variable registry {}
    variable decks {}
}

proc lithe::char::register {name plan collect} {
    variable registry
    dict set registry $name [dict create plan $plan collect $collect]
}

proc lithe::char::procedures {} {
    variable registry
    return [dict keys $registry]
}

# Supply level of each pg_pin of a kit cell: its voltage_map entry, every
# non-zero level at the condition's VDD.
proc lithe::char::supplies {header kitcell vdd} {
    set vmap {}
    foreach vm [lithe::liberty::cattrs $header voltage_map] {
        dict set vmap [lindex $vm 0] [lindex $vm 1]
    }
    set out {}
    foreach pg [lithe::liberty::groups $kitcell pg_pin] {
        set pin [lindex [dict get $pg args] 0]
        set vname [lithe::liberty::attr $pg voltage_name]
        if {![dict exists $vmap $vname]} {
            lithe_error 4302 "pg_pin $pin of [lindex [dict get $kitcell args] 0]: voltage_name '$vname' has no voltage_map"
        }
        dict set out $pin [expr {[dict get $vmap $vname] > 0 ? $vdd : 0.0}]
    }
    return $out
}

# What a procedure's steps see of one cell at one condition.
#   cell def cond kit header thr   the cell's name and definition, the
#                                  condition, the kit, its Liberty header
#                                  and trip points
#   models options supplies        the deck's includes and levels
proc lithe::char::context {cellname cond} {
    set kit [lithe::design::kit]
    set def [lithe::design::cell $cellname]
    set header [lithe::kit::header $kit]
    set net [dict get $def net]
    return [dict create cell $cellname def $def cond $cond kit $kit header $header \
        thr [lithe::thresholds::from_header $header [dict get $kit header_lib]] \
        models [lithe::kit::model_include $kit [lithe::work::read_file [dict get $net netlist]]] \
        options [lithe::design::option_line] \
        supplies [supplies $header [dict get $def kit] [lithe::cond::vdd $cond]]]
}

# Run the registered procedures (all, or those named) on cells at
# conditions; returns dict cell -> condkey -> procedure -> contribution.
# decks (of the namespace) holds, for the same keys, the decks that made
# each contribution: a list of {id key hit}.
proc lithe::char::run {cells conds {procs ""} {label characterize}} {
    variable registry
    variable decks {}
    if {$procs eq ""} { set procs [procedures] }
    set made {}
    set items {}
    foreach cellname $cells {
        foreach cond $conds {
            set ctx [context $cellname $cond]
            foreach p $procs {
                lappend items [dict create cell $cellname cond $cond proc $p ctx $ctx state {} done 0]
            }
        }
    }
    # the items of each cell and procedure, by condition
    set group {}
    set k 0
    foreach it $items {
        dict lappend group [list [dict get $it cell] [dict get $it proc]] $k
        incr k
    }
    for {set round 0} {1} {} {
        set jobs {}
        set owner {}
        set tags {}
        set waiting 0
        set finished 0
        set k 0
        foreach it $items {
            if {![dict get $it done]} {
                set steps [dict get $registry [dict get $it proc]]
                set ctx [dict get $it ctx]
                dict set ctx peers [peers $items [dict get $group [list [dict get $it cell] [dict get $it proc]]]]
                lassign [{*}[dict get $steps plan] $ctx [dict get $it state]] decks state
                dict set it state $state
                if {![llength $decks] && [dict exists $state wait] && [dict get $state wait]} {
                    incr waiting
                } elseif {![llength $decks]} {
                    dict set it done 1
                    incr finished
                } else {
                    foreach d $decks {
                        set id [dict get $d id]
                        if {[dict exists $owner $id]} {
                            lithe_error 4309 "two decks share the id $id"
                        }
                        lithe::limits::check_tran "deck $id" [dict get $d text]
                        dict set owner $id $k
                        dict set tags $id "$label: [dict get $it proc]"
                        lappend jobs [list $id [dict get $d text]]
                    }
                }
                lset items $k $it
            }
            incr k
        }
        if {![llength $jobs]} {
            if {!$waiting} break
            # a procedure waits for another condition's result: plan again
            # once something finished, else it never will
            if {$finished} continue
            lithe_error 4325 "characterize: $waiting search(es) wait for results no other search will give (the order of the conditions they start from is circular)"
        }
        set outputs [lithe::runner::run $jobs [expr {$round ? "$label (round [expr {$round + 1}])" : $label}] $tags]
        # each item's decks with their cache keys, for the run record
        dict for {id kh} [lithe::runner::last] {
            dict lappend made [dict get $owner $id] [list $id {*}$kh]
        }
        set per {}
        dict for {id k} $owner { dict set per $k $id [dict get $outputs $id] }
        dict for {k outs} $per {
            set it [lindex $items $k]
            dict set it state outputs $outs
            lset items $k $it
        }
        incr round
    }
    set result {}
    set k 0
    foreach it $items {
        dict set decks [dict get $it cell] [lithe::cond::key [dict get $it cond]] [dict get $it proc] \
            [expr {[dict exists $made $k] ? [dict get $made $k] : {}}]
        incr k
        set steps [dict get $registry [dict get $it proc]]
        dict set result [dict get $it cell] [lithe::cond::key [dict get $it cond]] [dict get $it proc] \
            [{*}[dict get $steps collect] [dict get $it ctx] [dict get $it state]]
    }
    return $result
}

# What one item's plan sees of its cell and procedure at every condition:
# condition key -> dict cond done, and state once done.
proc lithe::char::peers {items ks} {
    set out {}
    foreach k $ks {
        set it [lindex $items $k]
        set p [dict create cond [dict get $it cond] done [dict get $it done]]
        if {[dict get $it done]} { dict set p state [dict get $it state] }
        dict set out [lithe::cond::key [dict get $it cond]] $p
    }
    return $out
}

# Characterise every defined cell at every condition of the sweep and
# store the contributions under each cell's definition key.
proc lithe::char::characterize {} {
    set names [lithe::design::cell_names]
    if {![llength $names]} {
        lithe_error 4307 "characterize: no cell is defined (define_cell, define_arc and set_grid first)"
    }
    set conds [lithe::design::conditions]
    foreach cellname $names {
        set cell [lithe::design::cell $cellname]
        if {![llength [dict get $cell arcs]]} {
            lithe_error 4305 "cell $cellname has no arcs: define_arc first"
        }
        lithe::design::cell_key $cellname
    }
    set r [run $names $conds]
    variable decks
    foreach cellname $names {
        set key [lithe::design::cell_key $cellname]
        foreach cond $conds {
            set ck [lithe::cond::key $cond]
            lithe::tables::store $key $cond [dict get $r $cellname $ck] [dict get $decks $cellname $ck]
        }
    }
}
