# The state a latch's measured edge starts from (doc/latch-criterion.md):
# the settled one, data held long before the edge.  A deck starts with
# every source at its level before the edge (the enable closed, the data
# at its new value) and the DC operating point is the state: the stored
# value is picked by `.nodeset` on the latch's feedback-loop nodes, found
# from the netlist.  A transient prelude (close, move the data, wait) does
# not settle the cell: the nodes between the data's stacked transistors
# leak for microseconds after the data moves, and the opening delay
# depends on how long the prelude waits.
#
# The loop nodes' levels for each stored value come from a state deck:
# the transparent latch with the data at 0 and at 1 (a unique operating
# point each).  Without a nodeset on a loop node the operating point lands
# on the loop's unstable midpoint with no error from ngspice, so every
# transient that starts from a nodeset checks its starting levels.
package provide lithe::latchstate 0.1
package require lithe::cmdargs
package require lithe::deck
package require lithe::devices
package require lithe::extract
package require lithe::measure
package require lithe::cond
package require lithe::design
package require lithe::work
package require lithe::recipe

namespace eval lithe::latchstate {
    namespace import ::lithe::cmdargs::lithe_error
    # a loop node or the output at t=0 within this share of VDD of its
    # level (the unstable midpoint is tens of percent away)
    variable start_band 0.01
}
lithe::recipe::declare lithe::latchstate {start_band}

# The feedback loops of a subckt's transistors: nets joined through source
# and drain (never through a supply net) form channel-connected groups; a
# group drives another where one of its nets is the gate of a device of
# the other; a loop is a cycle of groups (a strongly connected set of two
# or more, or one that drives itself).  wires: pairs of node names a
# resistor joins (an rc extraction's wiring), which are one net, a rail
# where one of them is.  -> list of loops, each the sorted nets of the
# loop that are a gate of a device in another group of it (in the same
# group, for a group that drives itself), each net by the shortest of its
# node names.
proc lithe::latchstate::loops {devices rails {wires {}}} {
    if {[llength $wires]} {
        set alias [wired_nets $wires $rails]
        set devices [lmap dev $devices {
            dict map {k n} $dev { expr {$k in {d g s} && [dict exists $alias $n] ? [dict get $alias $n] : $n} }
        }]
    }
    array set parent {}
    foreach dev $devices {
        foreach t {d g s} {
            set n [dict get $dev $t]
            if {$n ni $rails && ![info exists parent($n)]} { set parent($n) $n }
        }
        set d [dict get $dev d]
        set s [dict get $dev s]
        if {$d ni $rails && $s ni $rails} { join_sets parent $d $s }
    }
    # edges: group of the gate -> group of the channel, with the nets
    set edges {}
    foreach dev $devices {
        set g [dict get $dev g]
        if {$g in $rails} continue
        set ch [expr {[dict get $dev d] ni $rails ? [dict get $dev d] : [dict get $dev s]}]
        if {$ch in $rails} continue
        dict lappend edges [find parent $g] [list [find parent $ch] $g]
    }
    # strongly connected groups (Tarjan)
    set groups [lsort -unique [lmap n [array names parent] { find parent $n }]]
    set st [dict create index 0 stack {} idx {} low {} on {} sccs {}]
    foreach v $groups {
        if {![dict exists $st idx $v]} { set st [scc $v $edges $st] }
    }
    set out {}
    foreach comp [dict get $st sccs] {
        set nets {}
        foreach v $comp {
            if {![dict exists $edges $v]} continue
            foreach e [dict get $edges $v] {
                lassign $e w net
                if {$w in $comp && ([llength $comp] > 1 ? $w ne $v : 1)} { lappend nets $net }
            }
        }
        if {[llength $comp] > 1 || [llength $nets]} { lappend out [lsort -unique $nets] }
    }
    return $out
}

# Node names that resistors join: dict node -> the net's name, a rail's
# where the net holds one, else its shortest node name.
proc lithe::latchstate::wired_nets {wires rails} {
    array set up {}
    foreach w $wires {
        foreach n $w { if {![info exists up($n)]} { set up($n) $n } }
        join_sets up {*}$w
    }
    set members {}
    foreach n [array names up] { dict lappend members [find up $n] $n }
    set out {}
    dict for {r ns} $members {
        set name ""
        foreach n $ns { if {$n in $rails} { set name $n } }
        if {$name eq ""} {
            set name [lindex [lsort -command {apply {{a b} {
                expr {[string length $a] != [string length $b] ? [string length $a] - [string length $b] : [string compare $a $b]}
            }}} $ns] 0]
        }
        foreach n $ns { dict set out $n $name }
    }
    return $out
}

# Disjoint sets in the caller's array var (element -> parent, a root its
# own): the root of n's set, and the union of a's and b's.
proc lithe::latchstate::find {var n} {
    upvar 1 $var up
    while {$up($n) ne $n} { set n $up($n) }
    return $n
}

proc lithe::latchstate::join_sets {var a b} {
    upvar 1 $var up
    set ra [find up $a]
    set rb [find up $b]
    if {$ra ne $rb} { set up($ra) $rb }
}

# The pairs of nodes a subckt's resistors join.
proc lithe::latchstate::wires {block} {
    set out {}
    foreach line [split $block \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $w 0]] && [llength $w] >= 4} { lappend out [lrange $w 1 2] }
    }
    return $out
}

proc lithe::latchstate::scc {v edges st} {
    dict set st idx $v [dict get $st index]
    dict set st low $v [dict get $st index]
    dict incr st index
    dict lappend st stack $v
    dict set st on $v 1
    if {[dict exists $edges $v]} {
        foreach e [dict get $edges $v] {
            set w [lindex $e 0]
            if {![dict exists $st idx $w]} {
                set st [scc $w $edges $st]
                dict set st low $v [expr {min([dict get $st low $v], [dict get $st low $w])}]
            } elseif {[dict exists $st on $w] && [dict get $st on $w]} {
                dict set st low $v [expr {min([dict get $st low $v], [dict get $st idx $w])}]
            }
        }
    }
    if {[dict get $st low $v] == [dict get $st idx $v]} {
        set comp {}
        while 1 {
            set w [lindex [dict get $st stack] end]
            dict set st stack [lrange [dict get $st stack] 0 end-1]
            dict set st on $w 0
            lappend comp $w
            if {$w eq $v} break
        }
        dict lappend st sccs $comp
    }
    return $st
}

# The nets of the cell's one feedback loop, as its netlist names them;
# found once per netlist (its path and text) and supplies, however many
# probes ask.
proc lithe::latchstate::loop_nets {ctx} {
    variable found_loops
    set net [dict get $ctx def net]
    set netlist [lithe::work::read_file [dict get $net netlist]]
    set key [list [dict get $net netlist] [dict get $net subckt] [dict keys [dict get $ctx supplies]] $netlist]
    if {[info exists found_loops] && [dict exists $found_loops $key]} { return [dict get $found_loops $key] }
    set text [lithe::extract::subckt_text $netlist [dict get $net subckt]]
    set found [loops [lithe::devices::parse $text "cell [dict get $ctx cell]"] [dict keys [dict get $ctx supplies]] [wires $text]]
    if {[llength $found] != 1} {
        lithe_error 4330 "cell [dict get $ctx cell]: its netlist ([dict get $net netlist]) has [llength $found] feedback loop(s) among its transistors ([join [lmap l $found { join $l {, } }] {; }]); a latch's stored value needs exactly one"
    }
    dict set found_loops $key [lindex $found 0]
    return [lindex $found 0]
}

# The state deck of a latch arc: two transients of the transparent latch,
# the data at 0 and at 1, each measuring the loop nodes and the output at
# t=0 (the operating point).  tag: the procedure's name (each its own
# deck).  -> deck dict id text.
proc lithe::latchstate::deck {ctx arc tag} {
    set net [dict get $ctx def net]
    set cond [dict get $ctx cond]
    set vdd [lithe::cond::vdd $cond]
    set l [dict get $arc latch]
    set on [expr {[dict get $l active] ? $vdd : 0.0}]
    set blocks {}
    foreach v {0 1} {
        lappend blocks "* the latch storing $v" \
            "alter @V[dict get $l data_in]\[pwl\] = \[ 0 [lithe::deck::num [expr {$v * $vdd}]] 1n [lithe::deck::num [expr {$v * $vdd}]] \]" \
            "tran 1p 2p" {*}[lmap m [measures $ctx $arc s$v] { lithe::measure::emit $m }]
    }
    set text [lithe::deck::fill latch_state.sp [dict create \
        CELL [dict get $ctx cell] TAG $tag NETLIST_MODE [dict get $net mode] COND [lithe::cond::key $cond] \
        LOOP [join [loop_nets $ctx] {, }] \
        MODELS [dict get $ctx models] NETLIST [dict get $net netlist] \
        OPTIONS [dict get $ctx options] TEMP [lithe::cond::temp $cond] \
        SUPPLIES [lithe::deck::supplies [dict get $ctx supplies]] \
        DATA [dict get $l data_in] ENABLE [dict get $l enable] ON [lithe::deck::num $on] \
        PORTS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        OUTPUT [dict get $l output] BLOCKS [join $blocks \n]]]
    set id "[dict get $ctx cell]/[dict get $l enable]/latch_state/$tag/[dict get $net mode]/[lithe::cond::key $cond]"
    return [dict create id $id text $text]
}

# The levels at t=0 that name a state: the loop nodes' and the output's,
# measures named PREFIX_n<k> (loop node k) and PREFIX_q.
proc lithe::latchstate::measures {ctx arc prefix} {
    set cond [dict get $ctx cond]
    set what [dict create cell [dict get $ctx cell] arc "latch [dict get $arc latch enable]" edge "start" \
        point "operating point" cond "[lithe::cond::temp $cond] C ([lithe::cond::corner $cond], [lithe::cond::vdd $cond] V)"]
    set out {}
    set k 0
    foreach n [loop_nets $ctx] {
        lappend out [lithe::measure::find_at ${prefix}_n$k v(xdut.$n) 0 1.0 [dict replace $what edge "loop node $n at t=0"]]
        incr k
    }
    lappend out [lithe::measure::find_at ${prefix}_q v([dict get $arc latch output]) 0 1.0 [dict replace $what edge "output at t=0"]]
    return $out
}

# The state deck's levels: dict v -> list of levels (loop nodes in
# loop_nets' order, then the output), each at a rail (else error 4331)
# and the two states apart on every loop node (else 4333).
proc lithe::latchstate::levels {ctx arc raw} {
    variable start_band
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    set values [lithe::measure::parse $raw]
    set out {}
    foreach v {0 1} {
        foreach m [measures $ctx $arc s$v] {
            set x [lithe::measure::value $m $values $raw]
            set rail [expr {$x > $vdd / 2.0 ? $vdd : 0.0}]
            if {abs($x - $rail) > $start_band * $vdd} {
                lithe_error 4331 "cell [dict get $ctx cell]: storing $v with the latch transparent, [dict get $m what edge] is at [format %.4f $x] V, not at a rail: [dict get $m what cond]"
            }
            dict lappend out $v $rail
        }
    }
    foreach a [lrange [dict get $out 0] 0 end-1] b [lrange [dict get $out 1] 0 end-1] n [loop_nets $ctx] {
        if {$a == $b} {
            lithe_error 4333 "cell [dict get $ctx cell]: loop node $n is at [lithe::deck::num $a] V whether the latch stores 0 or 1: it does not hold the state"
        }
    }
    return $out
}

# The .nodeset line that starts a deck with the latch storing v.
proc lithe::latchstate::nodeset {ctx levels v} {
    return ".nodeset [join [lmap n [loop_nets $ctx] x [lrange [dict get $levels $v] 0 end-1] {
        format "v(xdut.%s)=%s" $n [lithe::deck::num $x] }]]"
}

# The start check of a transient that begins with the latch storing v:
# its measures (named PREFIX_n<k>, PREFIX_q) and what they must read.
# -> list of {measure level}.
proc lithe::latchstate::start {ctx arc levels v prefix} {
    return [lmap m [measures $ctx $arc $prefix] x [dict get $levels $v] { list $m $x }]
}

# Check the starts of a procedure's decks: state starts, deck id -> its
# transients' checks (start), against state outputs.
proc lithe::latchstate::check_starts {ctx state} {
    if {![dict exists $state starts]} return
    dict for {id checks} [dict get $state starts] {
        set raw [dict get $state outputs $id]
        check_start $ctx $checks [lithe::measure::parse $raw] $raw
    }
}

# Check a transient's start (error 4332: the operating point is not the
# state its nodeset asked for).
proc lithe::latchstate::check_start {ctx checks values raw} {
    variable start_band
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    foreach c $checks {
        lassign $c m want
        set x [lithe::measure::value $m $values $raw]
        if {abs($x - $want) > $start_band * $vdd} {
            lithe_error 4332 "cell [dict get $ctx cell]: transient [dict get $m name] starts with [dict get $m what edge] at [format %.4f $x] V, not [lithe::deck::num $want] V (the operating point is not the stored value its .nodeset asks for): [dict get $m what cond]"
        }
    }
}

# The first round of a procedure that needs the levels: its arcs' state
# decks (one per latch: arcs of the same latch share theirs), then, with
# their outputs in state, the levels of each arc (state levels, a list in
# the arcs' order).  -> {decks state}, no decks once the levels are there.
proc lithe::latchstate::prepare {ctx arcs tag state} {
    if {[dict exists $state levels]} { return [list {} $state] }
    if {![dict exists $state outputs]} {
        set decks {}
        set ids {}
        foreach arc $arcs {
            set d [deck $ctx $arc $tag]
            if {[dict get $d id] ni $ids} { lappend decks $d }
            lappend ids [dict get $d id]
        }
        return [list $decks [dict set state state_ids $ids]]
    }
    foreach arc $arcs id [dict get $state state_ids] {
        dict lappend state levels [levels $ctx $arc [dict get $state outputs $id]]
    }
    dict unset state outputs
    return [list {} $state]
}
