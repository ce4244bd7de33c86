# The registry of checks, as the characteriser's registry of procedures:
# each file of checks/ registers one check by name with its steps, each a
# command prefix (all optional but markdown):
#   prepare V                 -> V         before any deck: what the other
#                                          checks simulate on (netlists)
#   jobs V INFOS              -> dict jobs {{id text} ...} plan P: its
#                                          decks, run with every other
#                                          check's in one batch
#   more V INFOS P OUTS       -> dict jobs {{id text} ...} plan P: the
#                                          decks of a further round, planned
#                                          from the outputs of the rounds so
#                                          far (OUTS, id -> output), and the
#                                          plan that now covers them; no jobs
#                                          when it is done (every check's
#                                          decks of a round in one batch)
#   collect V INFOS P OUTS    -> dict libpath -> D: its runs' values (P
#                                          the last plan, OUTS every round's)
#   judge V INFO D            -> dict of entries of the library's record
#   run V INFOS LIBS          -> dict of entries of the run's record, after
#                                          every library's judgement
#   keys LIB                  -> the failure keys of a library's record,
#                                          each {check cell arc|pin quantity
#                                          ?tag?}: the checks planted faults
#                                          are judged by
#   figures R                 -> {{name pass} ...}: its verdicts
#   misses R                  -> the accuracy gates its failing figures
#                                          missed, each {figure NAME cell
#                                          CELL gate ID text TEXT}: the
#                                          cell is left out of the signed-
#                                          off libraries (check signoff)
#   markdown R LIBS           -> its report section's text, "" where
#                                          nothing applies (LIBS the
#                                          libraries' records by temperature)
#   faults CTX                -> the faults it plants (lithe_verify::plant's
#                                          shape); CTX: target (the library
#                                          they go in), infos (every
#                                          library), claimed (the cells
#                                          earlier checks' faults took)
#   points V FAULT INFO D     -> {touched simulated}: the points a fault it
#                                          planted touches, and those its
#                                          runs D of the copy INFO hold
#   reuse D                   -> {simulated reused}: of its runs D on a
#                                          library, those simulated and
#                                          those taken from the runs on the
#                                          libraries (a planted copy's)
# and two attributes: order (the rounds' and the report's order) and title
# (the heading of its report section).  V is the verifier's record of the
# run (dir, kit, options, manifest, cells with their netlists and modes,
# designs); INFO a library as lithe_verify::libinfo reads it, with cond.
package provide lithe_verify::registry 0.1
package require lithe::cmdargs
package require lithe::runner

namespace eval lithe_verify::registry {
    namespace import ::lithe::cmdargs::lithe_error
    variable checks {}
    variable steps {prepare jobs more collect judge run keys figures misses markdown faults points reuse}
    # check -> wall ms of its steps outside ngspice (Tcl, and the tools
    # it runs: Magic, Netgen, OpenSTA, Yosys), each step's own time less
    # the nested steps' and the runner's; accounted: the ms charged so far
    variable walls {}
    variable accounted 0
}

proc lithe_verify::registry::register {name attrs} {
    variable checks
    variable steps
    foreach k {order title markdown} {
        if {![dict exists $attrs $k]} {
            lithe_error 6501 "verify: check $name registers no $k"
        }
    }
    dict for {k v} $attrs {
        if {$k ni $steps && $k ni {order title}} {
            lithe_error 6502 "verify: check $name registers '$k', which is not a step ([join $steps {, }]) or an attribute (order, title)"
        }
    }
    dict set checks $name $attrs
}

# The registered checks' names in their order.
proc lithe_verify::registry::names {} {
    variable checks
    set l {}
    dict for {n a} $checks { lappend l [list [dict get $a order] $n] }
    return [lmap x [lsort -integer -index 0 $l] { lindex $x 1 }]
}

# The names of the checks that have step.
proc lithe_verify::registry::with {step} {
    variable checks
    return [lmap n [names] { expr {[dict exists $checks $n $step] ? $n : [continue]} }]
}

proc lithe_verify::registry::has {name step} {
    variable checks
    return [dict exists $checks $name $step]
}

proc lithe_verify::registry::attr {name key} {
    variable checks
    return [dict get $checks $name $key]
}

# Call a check's step with args.
proc lithe_verify::registry::call {name step args} {
    variable checks
    variable walls
    variable accounted
    set a0 [expr {$accounted + [dict get [lithe::runner::stats] wall_ms]}]
    set t0 [clock milliseconds]
    try {
        return [{*}[dict get $checks $name $step] {*}$args]
    } finally {
        set own [expr {[clock milliseconds] - $t0 - ($accounted + [dict get [lithe::runner::stats] wall_ms] - $a0)}]
        incr accounted $own
        dict incr walls $name $own
    }
}

proc lithe_verify::registry::walls {} {
    variable walls
    return $walls
}
