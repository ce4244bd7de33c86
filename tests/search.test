# The latch's starting state and the constraint searches, without ngspice:
# the feedback-loop finder on small transistor lists, the bracket around an
# entry's neighbours, the root the criterion's margins give, and whole
# searches driven by known thresholds: at one temperature, and at another
# that starts from it.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::latchstate
package require lithe::latchprobe
package require lithe::latchsearch
package require lithe::bisect
package require lithe::cond

set dir [test_dir search]

# MOS devices as lithe::devices::parse gives them.
proc mos {name d g s b model} {
    dict create name $name d $d g $g s $s b $b model $model m 1
}
proc inverter {tag in out} {
    list [mos XP$tag $out $in VPWR VPWR pfet] [mos XN$tag $out $in VGND VGND nfet]
}
set rails {VPWR VGND}

test search-loops-1 {two cross-coupled inverters are one loop of both nets; a chain of inverters has none} -body {
    list [lithe::latchstate::loops [concat [inverter 1 a b] [inverter 2 b a]] $::rails] \
        [lithe::latchstate::loops [concat [inverter 1 a b] [inverter 2 b c] [inverter 3 c d]] $::rails]
} -result {{{a b}} {}}

# The extracted inputisolatch_1's devices: the D tristate and the keeper's
# tristate share the storage node's group; the loop's nets are the storage
# node and the keeper inverter's output, not the stack nodes between them.
set latch_devices [list \
    [mos X0 s1p D VPWR VPWR pfet] [mos X12 s1n D VGND VGND nfet] \
    [mos X2 q0 en s1p VPWR pfet] [mos X3 q0 enb s1n VGND nfet] \
    [mos X8 VPWR fb s2p VPWR pfet] [mos X14 s2p enb q0 VPWR pfet] \
    [mos X4 VGND fb s2n VGND nfet] [mos X1 s2n en q0 VGND nfet] \
    {*}[inverter 9 q0 fb] {*}[inverter 5 q0 Q] {*}[inverter 6 en enb] {*}[inverter 7 G en]]

test search-loops-2 {a latch's loop nets are its storage node and the keeper's input, found through the channel-connected groups} -body {
    lithe::latchstate::loops $latch_devices $rails
} -result {{fb q0}}

test search-loops-3 {two latches give two loops; a group that gates itself is a loop of its own} -body {
    set second [lmap d $latch_devices { dict map {k v} $d { expr {$k in {d g s} && $v ni {VPWR VGND D G} ? "${v}_2" : $v} } }]
    set self [list [mos XA x x y VGND nfet] [mos XB y VPWR VGND VGND nfet]]
    list [llength [lithe::latchstate::loops [concat $latch_devices $second] $rails]] \
        [lithe::latchstate::loops $self $rails]
} -result {2 x}

# An rc extraction splits every net into nodes joined by resistors, the
# supplies too: the same loop, named by each net's shortest node name.
test search-loops-rc {the latch with its storage node, the keeper's input and the supplies split by resistors: the same loop; without the resistors none} -body {
    set split {}
    set k 0
    foreach d $latch_devices {
        foreach t {d s g} {
            set n [dict get $d $t]
            if {$n in {q0 fb VPWR VGND}} { dict set d $t $n.t[incr k] }
        }
        lappend split $d
    }
    set wires {}
    foreach d $split {
        foreach t {d s g} {
            if {[regexp {^(q0|fb|VPWR|VGND)\.t\d+$} [dict get $d $t] -> base]} { lappend wires [list $base.n0 [dict get $d $t]] }
        }
    }
    foreach base {q0 fb VPWR VGND} { lappend wires [list $base.n0 $base] }
    list [lithe::latchstate::loops $split $rails $wires] \
        [expr {[lithe::latchstate::loops $split $rails] ne {{fb q0}}}] \
        [lithe::latchstate::wires "Xa a b c d nfet\nR0 q0 q0.n1 82.2\nR1 q0.n1 q0.t3 0.001\nC0 a b 1f"]
} -result {{{fb q0}} 1 {{q0 q0.n1} {q0.n1 q0.t3}}}

# A cell whose netlist has no loop, or two, cannot store a value.
test search-loops-4 {a latch cell whose netlist has no loop or two loops is error 4330 naming the cell and the nets} -body {
    set f [file join $dir two.spice]
    set fh [open $f w]
    puts $fh ".subckt two D G VGND VPWR Q\nXa a b VGND VGND nfet w=1 l=1\nXb a b VPWR VPWR pfet w=1 l=1\nXc b a VGND VGND nfet w=1 l=1\nXd b a VPWR VPWR pfet w=1 l=1\nXe c d VGND VGND nfet w=1 l=1\nXf c d VPWR VPWR pfet w=1 l=1\nXg d c VGND VGND nfet w=1 l=1\nXh d c VPWR VPWR pfet w=1 l=1\n.ends\n.subckt none D G VGND VPWR Q\nXa Q D VGND VGND nfet w=1 l=1\n.ends"
    close $fh
    lmap s {two none} {
        set ctx [dict create cell $s def [dict create net [dict create netlist $f subckt $s]] supplies {VGND 0 VPWR 1.8}]
        list [catch {lithe::latchstate::loop_nets $ctx} m] $m
    }
} -match glob -result {{1 {Error 4330: cell two: * has 2 feedback loop(s) * (a, b; c, d)*}} {1 {Error 4330: cell none: * has 0 feedback loop(s)*}}}

# The state levels and the start check read the loop nodes of a netlist.
set f [file join $dir latch.spice]
set fh [open $f w]
puts $fh ".subckt lat D G VGND VPWR Q\nXa q0 fb VGND VGND nfet w=1 l=1\nXb q0 fb VPWR VPWR pfet w=1 l=1\nXc fb q0 VGND VGND nfet w=1 l=1\nXd fb q0 VPWR VPWR pfet w=1 l=1\n.ends"
close $fh
set lctx [dict create cell lat def [dict create net [dict create netlist $f subckt lat]] \
    supplies {VGND 0 VPWR 1.8} cond [lithe::cond::make tt 1.8 25.0]]
set larc [dict create latch [dict create data_in D enable G active 1 output Q]]
proc state_output {vals} {
    join [lmap {n v} $vals { format "%-20s=  %s" $n $v }] \n
}

test search-levels-1 {the state deck's levels are rails; a loop node between the rails, or one that does not change with the stored value, 4333} -body {
    set good [state_output {s0_n0 1.8e-09 s0_n1 1.8 s0_q 1.799 s1_n0 1.8 s1_n1 2e-08 s1_q 0.0}]
    set mid [state_output {s0_n0 0.9 s0_n1 1.8 s0_q 1.799 s1_n0 1.8 s1_n1 2e-08 s1_q 0.0}]
    set same [state_output {s0_n0 1.8 s0_n1 1.8 s0_q 1.799 s1_n0 1.8 s1_n1 2e-08 s1_q 0.0}]
    list [lithe::latchstate::levels $lctx $larc $good] \
        [catch {lithe::latchstate::levels $lctx $larc $mid} m1] $m1 [catch {lithe::latchstate::levels $lctx $larc $same} m2] $m2
} -match glob -result {{0 {0.0 1.8 1.8} 1 {1.8 0.0 0.0}} 1 {Error 4331: cell lat: storing 0 with the latch transparent, loop node fb at t=0 is at 0.9000 V, not at a rail*} 1 {Error 4333: cell lat: loop node fb is at 1.8 V whether the latch stores 0 or 1*}}

test search-levels-2 {a transient whose operating point is not the stored value its .nodeset asks for is error 4332, within 1% of VDD it passes} -body {
    set levels {0 {0.0 1.8 1.8} 1 {1.8 0.0 0.0}}
    set checks [lithe::latchstate::start $lctx $larc $levels 1 st_3]
    set ok [state_output {st_3_n0 1.783 st_3_n1 0.0179 st_3_q 0.001}]
    set off [state_output {st_3_n0 1.78 st_3_n1 0.0 st_3_q 0.0}]
    set midpoint [state_output {st_3_n0 0.85 st_3_n1 0.95 st_3_q 0.76}]
    list [lithe::latchstate::nodeset $lctx $levels 1] \
        [catch {lithe::latchstate::check_start $lctx $checks [lithe::measure::parse $ok] $ok}] \
        [catch {lithe::latchstate::check_start $lctx $checks [lithe::measure::parse $off] $off} m1] $m1 \
        [catch {lithe::latchstate::check_start $lctx $checks [lithe::measure::parse $midpoint] $midpoint} m2] $m2
} -match glob -result {{.nodeset v(xdut.fb)=1.8 v(xdut.q0)=0} 0 1 {Error 4332: cell lat: transient st_3_n0 starts with loop node fb at t=0 at 1.7800 V, not 1.8 V*} 1 {Error 4332: *st_3_n0 starts with loop node fb at t=0 at 0.8500 V*}}

# The bracket around an entry's neighbours.
test search-predict-1 {an entry odd in both indices takes the mean of its four neighbours, a quarter of their spread each side, whatever their order} -body {
    set b [lithe::bisect::new -1.0 3.0]
    set r1 {{0 0} 0.10 {0 2} 0.18 {2 0} 0.14 {2 2} 0.30}
    set r2 {{0 0} 0.30 {0 2} 0.14 {2 0} 0.18 {2 2} 0.10}
    set p1 [lithe::bisect::predict $r1 {1 1} $b]
    set p2 [lithe::bisect::predict $r2 {1 1} $b]
    list [format "%.4f %.4f" [dict get $p1 lo] [dict get $p1 hi]] [format "%.4f %.4f" [dict get $p2 lo] [dict get $p2 hi]]
} -result {{0.1300 0.2300} {0.1300 0.2300}}

test search-predict-2 {an entry odd in one index takes its two neighbours in that index alone; 5 ps each side at least; the full bracket bounds it} -body {
    set b [lithe::bisect::new -0.2 0.25]
    set r {{2 0} 0.20 {2 2} 0.21 {4 1} 0.5 {0 1} 9.0 {2 3} 0.26 {2 4} 0.30}
    set p1 [lithe::bisect::predict $r {2 1} $b]
    set p2 [lithe::bisect::predict $r {2 3} $b]
    set p3 [lithe::bisect::predict {} {1 1} $b]
    list [format "%.4f %.4f" [dict get $p1 lo] [dict get $p1 hi]] [format "%.4f %.4f" [dict get $p2 lo] [dict get $p2 hi]] $p3
} -result {{0.2000 0.2100} {0.2325 0.2500} {lo -0.2 hi 0.25}}

# Whole searches against known thresholds: each probe passes when its
# value is at or above its entry's threshold at the probe's load.  A 7x7
# table whose every entry differs, with one entry far above and one far
# below its neighbours' mean, and a table on one index, at one load; then
# at three loads, the one ruling an entry changing across the table.
proc fake_probe {ctx arc it x load tag state} {
    dict create tag $tag x [list $x $load]
}
proc fake_decks {ctx arc kind round probes} {
    set where {}
    set out {}
    foreach p $probes {
        dict set where [dict get $p tag] [dict get $p tag]
        lappend out [dict create id [dict get $p tag] text [dict get $p x]]
    }
    # the test's driver reads x back as the deck's output
    return [list $out $where]
}
proc fake_outcome {ctx arc it tag state ref} {
    lassign [dict get $state outputs [dict get $state where $tag]] x load
    incr ::probes([dict get $it pos])
    if {[string match *_rel_* $tag]} { incr ::relaxed }
    list [expr {$x >= [threshold [dict get $it pos] $load]}] 0.25
}
# an entry's threshold at a load: thresholds pos -> value, or pos -> load
# -> value where the loads differ
proc threshold {pos load} {
    set t [dict get $::thresholds $pos]
    expr {[llength $t] == 1 ? $t : [dict get $t $load]}
}
proc fake_describe {ctx arc it} { return "entry [dict get $it pos]" }
proc drive {items {ctx {}}} {
    set steps [dict create probe fake_probe outcome fake_outcome describe fake_describe decks fake_decks]
    set state [dict create items $items round 0]
    set rounds 0
    while 1 {
        lassign [lithe::latchsearch::rounds $ctx [list {timing_type setup_falling}] $state $steps] decks state
        if {![llength $decks]} break
        incr rounds
        dict set state outputs [dict create {*}[concat {*}[lmap d $decks { list [dict get $d id] [dict get $d text] }]]]
    }
    set ::last_state $state
    return [list $rounds [dict get $state items]]
}
set thresholds {}
for {set i 0} {$i < 7} {incr i} {
    for {set j 0} {$j < 7} {incr j} {
        dict set thresholds [list $i $j] [expr {0.013 * $i - 0.021 * $j + 0.0007 * $i * $j + 0.0001 * $i * $i}]
    }
}
# far above its neighbours' mean, and far below
dict set thresholds {3 3} 0.4
dict set thresholds {5 1} -0.5
array set probes {}
set items {}
for {set i 0} {$i < 7} {incr i} {
    for {set j 0} {$j < 7} {incr j} {
        # the relaxed run where j is 0, 3 or 6 (as for setup), but at the
        # entry far above its neighbours: its fallback runs the relaxed end
        lappend items [lithe::latchsearch::item [dict create ai 0] {0 rise} [list $i $j] -1.0 1.5 \
            [expr {$j % 3 == 0 && "$i $j" ne "3 3"}] {0.0005}]
    }
}
lassign [drive $items] nrounds done

test search-rounds-1 {every entry ends at or above its threshold and within the full bracket's width over 2^12 of it, the two far from their neighbours' mean too} -body {
    set res [expr {2.5 / 4096}]
    set bad {}
    foreach it $done {
        set t [dict get $thresholds [dict get $it pos]]
        set r [lithe::bisect::result [dict get $it b]]
        if {$r < $t || $r - $t > $res || [dict get $it step] ne "done"} { lappend bad [dict get $it pos] $t $r }
    }
    list [llength $done] $bad
} -result {49 {}}

test search-rounds-2 {the entries at even positions take 14 probes, the others 9 or fewer but the two far from their neighbours' mean, which take more; under 3/4 of 14 a table all told; in at most 30 rounds: 13 for the even entries, then the bracket near the neighbours, its widening by doubling and the halvings} -body {
    set even {}
    set odd {}
    foreach {pos n} [array get probes] {
        lassign $pos i j
        if {$i % 2 == 0 && $j % 2 == 0} {
            lappend even $n
        } elseif {$pos ni {{3 3} {5 1}}} {
            lappend odd $n
        }
    }
    list [lsort -unique $even] [expr {[tcl::mathfunc::max {*}$odd] <= 9}] \
        [expr {$probes(3\ 3) > 9 && $probes(5\ 1) > 9}] [expr {[tcl::mathop::+ {*}[lmap {p n} [array get probes] { set n }]] < 0.75 * 49 * 14}] \
        [expr {$nrounds <= 30}]
} -result {14 1 1 1 1}

test search-rounds-3 {a table on one index: the odd entries start near their two neighbours} -body {
    array unset probes
    set thresholds {}
    foreach i {0 1 2 3 4 5 6} t {0.21 0.22 0.235 0.26 0.29 0.315 0.345} { dict set thresholds $i $t }
    set items [lmap i {0 1 2 3 4 5 6} { lithe::latchsearch::item [dict create ai 0] {0 1} [list $i] 0.0 3.0 1 {0.0005} }]
    lassign [drive $items] n done
    list [lmap it $done { expr {[lithe::bisect::result [dict get $it b]] >= [dict get $thresholds [dict get $it pos]]
        && [lithe::bisect::result [dict get $it b]] - [dict get $thresholds [dict get $it pos]] <= 3.0 / 4096} }] \
        [lmap i {0 1 2 3 4 5 6} { expr {$i % 2 ? $probes($i) <= 9 : $probes($i)} }]
} -result {{1 1 1 1 1 1 1} {14 1 14 1 14 1 14}}

# Three loads on a 7x7 table: each load's threshold differs at every entry,
# and which load has the largest changes across the table (the lightest
# at the left columns, the middle in the centre, the heaviest at the
# right), with corners all different; one entry where two loads lie 0.1 ps
# apart.  The same table with the loads given in the other order, and one
# load whose thresholds are the largest of the three: the same values in
# the same number of rounds.
set loads3 {0.0005 0.009 0.162}
proc load_thresholds {} {
    set t {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set base [expr {0.013 * $i - 0.021 * $j + 0.0007 * $i * $j + 0.0001 * $i * $i}]
            dict set t [list $i $j] [dict create \
                0.0005 [expr {$base + 0.030 - 0.012 * $j}] \
                0.009 [expr {$base + 0.004 * (3 - abs($j - 3)) + 0.0003 * $i}] \
                0.162 [expr {$base - 0.045 + 0.012 * $j - 0.0002 * $i}]]
        }
    }
    # two loads 0.1 ps apart: both rule, the lightest is named
    dict set t {2 2} 0.162 [expr {[dict get $t {2 2} 0.009] - 0.0001}]
    return $t
}
proc load_search {loads} {
    array unset ::probes
    set items {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            lappend items [lithe::latchsearch::item [dict create ai 0] {0 rise} [list $i $j] -1.0 1.5 [expr {$j % 3 == 0}] $loads]
        }
    }
    lassign [drive $items] n done
    set out {}
    foreach it $done {
        dict set out [dict get $it pos] [list [lithe::bisect::result [dict get $it b]] [lithe::latchsearch::ruling $it]]
    }
    list $n $out [tcl::mathop::+ {*}[lmap {p c} [array get ::probes] { set c }]]
}
set thresholds [load_thresholds]
lassign [load_search $loads3] n3 by3 probes3
lassign [load_search [lreverse $loads3]] n3r by3r probes3r
set largest {}
dict for {pos t} [load_thresholds] { dict set largest $pos [tcl::mathfunc::max {*}[dict values $t]] }
set thresholds $largest
lassign [load_search {0.0005}] n1 by1 probes1

test search-loads-1 {at three loads every entry ends at or above the largest of its thresholds and within the bracket's resolution of it, in either order of the loads} -body {
    set bad {}
    foreach by [list $by3 $by3r] {
        dict for {pos r} $by {
            set t [tcl::mathfunc::max {*}[dict values [dict get [load_thresholds] $pos]]]
            set v [lindex $r 0]
            if {$v < $t || $v - $t > 2.5 / 4096} { lappend bad $pos $t $v }
        }
    }
    list [dict size $by3] $bad
} -result {49 {}}

test search-loads-2 {the ruling load of each entry is the one whose threshold is the largest, in either order of the loads; where two lie within the resolution, the lightest} -body {
    set bad {}
    set count {}
    foreach by [list $by3 $by3r] {
        dict for {pos r} $by {
            set t [dict get [load_thresholds] $pos]
            set best [lindex [lsort -real -decreasing -stride 2 -index 1 $t] 0]
            if {$pos eq {2 2}} { set best 0.009 }
            if {[lindex $r 1] != $best} { lappend bad $pos [lindex $r 1] $best }
            dict incr count [lindex $r 1]
        }
    }
    list $bad [lsort -stride 2 -index 0 -real $count]
} -result {{} {0.0005 28 0.009 42 0.162 28}}

test search-loads-3 {the loads are probes in the same rounds: as many rounds as one load with the largest thresholds but three (the round in which the loads set aside during the coarse halvings join, a widening where one of them lies above the coarse bracket, and the round in which the entries that start from their neighbours run the loads they set aside), the same values within the resolution, and under 1.5 times its probes (the coarse halvings at one load; a load leaves an entry's search once it passes where the value fails)} -body {
    set diff 0.0
    dict for {pos r} $by3 { set diff [expr {max($diff, abs([lindex $r 0] - [lindex [dict get $by1 $pos] 0]))}] }
    list [expr {$n3 <= $n1 + 3 && $n3r <= $n1 + 3}] [expr {$diff <= 2.5 / 4096}] \
        [expr {$probes3 < 1.5 * $probes1}] [expr {$probes3r < 1.5 * $probes1}] [expr {$probes3 > $probes1}]
} -result {1 1 1 1 1}

# The rule's loads: every load_step-th index_2 of the delay grid and the
# largest, refined around the load that rules each entry.  Thresholds that
# move smoothly with the load (a hump on the logarithm of the load, as the
# latch's tables do: doc/latch-criterion.md, "Where each table peaks"),
# whose peak lies below the lightest load (the lightest rules), between
# two loads of the grid, just past a grid load, or above the heaviest, a
# different one in every column and a different height in every row, the
# corners all different.  The result must lie at or above the largest
# threshold over the whole range (a scan of 4001 loads) less the
# bisection's resolution, and within it above; the ruling load near the
# peak.  The same searches with the loads in the other order.
set grid7 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}
set rctx [dict create def [dict create grid [dict create index_2 $grid7]]]
set coarse [lithe::latchprobe::loads $rctx]
set nrefine [lithe::latchprobe::refinements $rctx]
# peak load per column, height per row (ns), width on ln(load)
set peaks {0.0002 0.0019 0.0058 0.0163 0.0450 0.0702 0.5}
proc hump_threshold {pos load} {
    lassign $pos i j
    set p [lindex $::peaks $j]
    set a [expr {0.040 + 0.012 * $i + 0.003 * $j}]
    set base [expr {0.2 + 0.011 * $i - 0.017 * $j + 0.0004 * $i * $j}]
    expr {$base + $a * exp(-pow(log($load / $p), 2) / (2 * 1.1 * 1.1))}
}
proc hump_max {pos} {
    set m -Inf
    set at 0
    for {set k 0} {$k <= 4000} {incr k} {
        set l [expr {0.0005 * pow(0.162058 / 0.0005, $k / 4000.0)}]
        set t [hump_threshold $pos $l]
        if {$t > $m} { set m $t; set at $l }
    }
    list $m $at
}
proc hump_search {loads} {
    array unset ::probes
    set saved [info body threshold]
    proc threshold {pos load} { hump_threshold $pos $load }
    set items {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            lappend items [lithe::latchsearch::item [dict create ai 0] {0 rise} [list $i $j] -1.0 1.5 [expr {$j % 3 == 0}] $loads $::nrefine $::grid7]
        }
    }
    lassign [drive $items] n done
    proc threshold {pos load} $saved
    set out {}
    foreach it $done {
        dict set out [dict get $it pos] [list [lithe::bisect::result [dict get $it b]] [lithe::latchsearch::ruling $it] [llength [dict get $it loads]]]
    }
    list $n $out [tcl::mathop::+ {*}[lmap {p c} [array get ::probes] { set c }]]
}
lassign [hump_search $coarse] nh byh probesh
lassign [hump_search [lreverse $coarse]] nhr byhr probeshr

test search-refine-0 {the rule's loads: every other index_2 of the delay grid and the largest, refined five times (spec/bounds.tcl); none where set_grid names the loads} -body {
    list $coarse $nrefine [lithe::latchprobe::loads [dict create def [dict create grid [dict create index_2 [lrange $grid7 0 5]]]]] \
        [lithe::latchprobe::refinements [dict create def [dict create grid [dict create index_2 $grid7 constraint_loads {0.0005}]]]]
} -result {{0.0005 0.00343455 0.0235923 0.162058} 5 {0.0005 0.00343455 0.0235923 0.0618331} 0}

test search-refine-1 {every entry ends at or above the largest threshold over the whole load range less the resolution, and within the resolution above it, in either order of the loads; the peaks between grid loads among them} -body {
    set res [expr {2.5 / 4096}]
    set bad {}
    set between 0
    foreach by [list $byh $byhr] {
        dict for {pos r} $by {
            lassign [hump_max $pos] m at
            set v [lindex $r 0]
            if {$v < $m - $res || $v > $m + $res} { lappend bad $pos [format %.5f $m] [format %.5f $v] }
            if {$at > 0.0005 && $at < 0.162058 && [lsearch -exact -real $::grid7 [lindex $r 1]] < 0} { incr between }
        }
    }
    list [dict size $byh] $bad [expr {$between >= 20}]
} -result {49 {} 1}

test search-refine-2 {the ruling load's own threshold lies within the resolution of the largest over the range, in either order of the loads; it lies at the lightest or the heaviest load where the peak is outside the range} -body {
    set res [expr {2.5 / 4096}]
    set bad {}
    foreach by [list $byh $byhr] {
        dict for {pos r} $by {
            lassign [hump_max $pos] m at
            set l [lindex $r 1]
            if {$m - [hump_threshold $pos $l] > $res} { lappend bad $pos $l $at }
            if {($at <= 0.0005 && $l != 0.0005) || ($at >= 0.162058 && $l != 0.162058)} { lappend bad end $pos $l }
        }
    }
    set bad
} -result {}

test search-refine-3 {the largest over the coarse loads alone (no refinement) misses the peaks between them by more than the resolution: the refinement is what finds them} -body {
    set miss 0
    dict for {pos r} $byh {
        lassign [hump_max $pos] m at
        set c -Inf
        foreach l $coarse { set c [expr {max($c, [hump_threshold $pos $l])}] }
        if {$m - $c > 10 * 2.5 / 4096} { incr miss }
    }
    expr {$miss >= 14}
} -result 1

test search-refine-4 {the coarse loads and their refinement take fewer probes than searching every load of the grid with the same refinement, to the same values within the resolution; the same rounds and probes in either order of the loads} -body {
    lassign [hump_search $grid7] n7 by7 probes7
    set diff 0.0
    dict for {pos r} $byh { set diff [expr {max($diff, abs([lindex $r 0] - [lindex [dict get $by7 $pos] 0]))}] }
    list [expr {$probesh < $probes7}] [expr {$diff <= 2.5 / 4096}] [expr {$nh == $nhr && $probesh == $probeshr}]
} -result {1 1 1}

# A load the refinement brings in whose threshold lies far above the other
# loads': the search climbs, doubling its step, and bisects back to the
# resolution; one whose threshold lies beyond the full bracket's passing
# end is error 4320 naming the entry.
test search-refine-5 {a refined load 300 final brackets above the coarse loads' largest threshold: the search climbs to it and ends within the resolution above it, that load ruling; beyond the passing end, error 4320} -body {
    set saved [info body threshold]
    set out {}
    foreach far {0.3 2.0} {
        proc threshold {pos load} [list expr "\$load == 0.00131045 ? $far : 0.1 - 0.01 * log(\$load / 0.0005)"]
        set items [list [lithe::latchsearch::item [dict create ai 0] {0 rise} {0 0} -1.0 1.5 0 {0.0005 0.00343455} 1 $::grid7]]
        if {[catch {drive $items} r]} {
            lappend out [string match "Error 4320: entry 0 0, load 0.00131045: the relaxed end (1.5 ns) fails the criterion*" $r]
        } else {
            set it [lindex $r 1 0]
            set v [lithe::bisect::result [dict get $it b]]
            lappend out [expr {$v >= $far && $v - $far <= 2.5 / 4096}] [lithe::latchsearch::ruling $it]
        }
    }
    proc threshold {pos load} $saved
    set out
} -result {1 0.00131045 1}

# Two humps of nearly one height, as the pulse width's at 150 C (the
# scan of doc/latch-criterion.md: its entry at the fastest transition, ps
# against fF, made a threshold by straight lines on the logarithm of the
# load): 305.7 ps near 30 fF, 304.3 ps near 55 fF and a dip of 4 ps
# between.  The coarse loads lead the search to the lower hump first; a
# load of the refinement that ties it within the resolution keeps the
# other in the search, which ends on the higher one.
set humps2 {0.5 214.2 0.809 214.7 1.31 219.6 2.12 228.5 3.43 240.8 5.56 256.0 9 272.3 14.6 289.5 18.5 296.9 20.9 300.3 23.6 302.8 26.6 304.8 28.3 305.3 30 305.7 31.9 305.7 33.9 305.3 38.2 303.8 43.1 301.8 48.6 303.3 54.8 304.3 61.8 303.8 69.7 302.3 78.7 299.3 100 288.5 127 271.8 162 251.1}
proc humps2_threshold {pos load} {
    set x [expr {log($load * 1000.0)}]
    foreach {l0 v0} [lrange $::humps2 0 end-2] {l1 v1} [lrange $::humps2 2 end] {
        if {$l1 eq ""} break
        if {$x <= log($l1)} {
            set f [expr {($x - log($l0)) / (log($l1) - log($l0))}]
            return [expr {($v0 + $f * ($v1 - $v0)) / 1000.0}]
        }
    }
    return [expr {[lindex $::humps2 end] / 1000.0}]
}
test search-refine-6 {two humps of nearly one height (the pulse width at 150 C): the search ends within the resolution of the higher, near 30 fF, though the coarse loads lead it to the other first} -body {
    set saved [info body threshold]
    proc threshold {pos load} { humps2_threshold $pos $load }
    set items [list [lithe::latchsearch::item [dict create ai 0] {0 1} {0} 0.0 2.0 1 $coarse $nrefine $::grid7]]
    lassign [drive $items] n done
    proc threshold {pos load} $saved
    set it [lindex $done 0]
    set v [lithe::bisect::result [dict get $it b]]
    set res [expr {2.0 / 4096}]
    list [expr {$v >= 0.3057 - $res && $v <= 0.3057 + $res}] [expr {[lithe::latchsearch::ruling $it] > 0.025 && [lithe::latchsearch::ruling $it] < 0.036}]
} -result {1 1}

# The order of a sweep's temperatures: the middle one cold, the ends from
# it, then the middle of every run between two done ones from those two.
test search-temps-1 {the order of 1, 2, 5 and 39 temperatures: the one nearest 25 C cold, every other from done ones, the ends from the nearest and next nearest; the full sweep's 39 in 7 levels} -body {
    # the level of an index: one more than its deepest source's
    proc lvl {o i} { set s [dict get $o $i]; if {![llength $s]} { return 0 }; expr {1 + [tcl::mathfunc::max {*}[lmap x $s { lvl $o $x }]]} }
    set t39 {}
    for {set t -40} {$t <= 150} {incr t 5} { lappend t39 $t }
    set o39 [lithe::latchsearch::temp_order $t39]
    set depth [lmap i [dict keys $o39] { lvl $o39 $i }]
    list [lithe::latchsearch::temp_order {130}] [lsort -stride 2 -integer [lithe::latchsearch::temp_order {25 100}]] \
        [lsort -stride 2 -integer [lithe::latchsearch::temp_order {-40 25 100 125 150}]] \
        [lsort -stride 2 -integer [lithe::latchsearch::temp_order {-40 20 30 150}]] \
        [dict size $o39] [tcl::mathfunc::max {*}$depth] \
        [lmap i [dict keys $o39] { expr {[llength [dict get $o39 $i]] ? [continue] : [lindex $t39 $i]} }]
} -result {{0 {}} {0 {} 1 0} {0 1 1 {} 2 {1 4} 3 {2 4} 4 1} {0 1 1 {} 2 {1 3} 3 1} 39 6 25}

# A search at a second temperature starts from the first's results: every
# entry from a bracket around its value there, at the coarse loads and
# those around the one that ruled it.  The thresholds moved by 2 ps, and
# by 300 final brackets at two entries (one up, one down): every entry
# within the resolution, the two widened by count.
proc peer_ctx {t state} {
    set c0 [lithe::cond::make tt 1.8 25.0]
    set c1 [lithe::cond::make tt 1.8 $t]
    dict create cond $c1 peers [dict create [lithe::cond::key $c0] [dict create cond $c0 done 1 state $state] \
        [lithe::cond::key $c1] [dict create cond $c1 done 0]]
}
proc hump_items {} {
    set items {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            lappend items [lithe::latchsearch::item [dict create ai 0] {0 rise} [list $i $j] -1.0 1.5 [expr {$j % 3 == 0}] $::coarse $::nrefine $::grid7]
        }
    }
    return $items
}
set saved_threshold [info body threshold]
proc threshold {pos load} { hump_threshold $pos $load }
array unset probes
lassign [drive [hump_items]] ncold cold
set cold_probes [tcl::mathop::+ {*}[lmap {p c} [array get probes] { set c }]]
set cold_state $last_state
proc threshold {pos load} {
    set t [expr {[hump_threshold $pos $load] + 0.002}]
    if {$pos eq {2 4}} { set t [expr {$t + 300 * 2.5 / 4096}] }
    if {$pos eq {5 5}} { set t [expr {$t - 300 * 2.5 / 4096}] }
    # a load far from the one that ruled it at the first temperature rises
    # above it at the second
    if {$pos eq {1 1} && $load >= 0.1} { set t [expr {$t + 0.15}] }
    return $t
}
proc warm_max {pos} {
    set m -Inf
    for {set k 0} {$k <= 4000} {incr k} {
        set l [expr {0.0005 * pow(0.162058 / 0.0005, $k / 4000.0)}]
        set m [expr {max($m, [threshold $pos $l])}]
    }
    return $m
}
array unset probes
lassign [drive [hump_items] [peer_ctx 30.0 $cold_state]] nwarm warm
set warm_probes [tcl::mathop::+ {*}[lmap {p c} [array get probes] { set c }]]

test search-warm-1 {a second temperature from the first's results: every entry at or above the largest threshold over the whole load range and within the resolution of it, the two moved far widened by count, the one whose ruling load moves far climbs to it} -body {
    set res [expr {2.5 / 4096}]
    set bad {}
    foreach it $warm {
        set pos [dict get $it pos]
        set m [warm_max $pos]
        set v [lithe::latchsearch::result $it]
        if {$v < $m - $res || $v > $m + $res || [dict get $it step] ne "done"} { lappend bad $pos [format %.5f $m] [format %.5f $v] }
    }
    list [llength $warm] $bad [dict get [lindex $warm [expr {2 * 7 + 4}]] widen] [dict get [lindex $warm [expr {5 * 7 + 5}]] widen] \
        [expr {[lithe::latchsearch::ruling [lindex $warm 8]] >= 0.1}]
} -match glob -result {49 {} [1-9] [1-9] 1}

test search-warm-2 {from the first temperature's results: under half its probes, fewer rounds, the ruling loads among those it started from or next to them (but the one that climbed)} -body {
    set far 0
    foreach it $warm c $cold {
        if {[dict get $it pos] eq {1 1}} continue
        set l [lithe::latchsearch::ruling $it]
        set lc [lithe::latchsearch::ruling $c]
        if {abs(log($l / $lc)) > 0.25} { incr far }
    }
    puts "warm $warm_probes cold $cold_probes rounds $nwarm $ncold"
    list [expr {$warm_probes < 0.5 * $cold_probes}] [expr {$nwarm < $ncold}] $far
} -result {1 1 0}

test search-warm-3 {a temperature whose neighbour is not done waits (no probe, wait set); the cold one of a pair does not} -body {
    set c0 [lithe::cond::make tt 1.8 25.0]
    set c1 [lithe::cond::make tt 1.8 30.0]
    set peers [dict create [lithe::cond::key $c0] [dict create cond $c0 done 0] [lithe::cond::key $c1] [dict create cond $c1 done 0]]
    set steps [dict create probe fake_probe outcome fake_outcome describe fake_describe decks fake_decks]
    set st [dict create items [hump_items] round 0]
    lassign [lithe::latchsearch::rounds [dict create cond $c1 peers $peers] [list {timing_type setup_falling}] $st $steps] d1 s1
    lassign [lithe::latchsearch::rounds [dict create cond $c0 peers $peers] [list {timing_type setup_falling}] $st $steps] d0 s0
    list [llength $d1] [dict get $s1 wait] [expr {[llength $d0] > 0}] [dict get $s0 wait]
} -result {0 1 1 0}
proc threshold {pos load} $saved_threshold

# The relaxed runs of the entries that share a relkey (setup's: data edge,
# data transition and load) are run once for all of them.
test search-relaxed-1 {entries of one column sharing their relaxed runs: one relaxed run per column and load, every entry within the resolution as with runs of their own} -body {
    set thresholds {}
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} { dict set thresholds [list $i $j] [expr {0.013 * $i - 0.021 * $j + 0.0007 * $i * $j}] }
    }
    set out {}
    foreach shared {0 1} {
        set ::relaxed 0
        set items {}
        for {set i 0} {$i < 7} {incr i} {
            for {set j 0} {$j < 7} {incr j} {
                lappend items [lithe::latchsearch::item [dict create ai 0] {0 rise} [list $i $j] -1.0 1.5 1 {0.0005 0.009} 0 {} \
                    [expr {$shared ? [list rise $j] : ""}]]
            }
        }
        lassign [drive $items] n done
        set bad 0
        foreach it $done {
            set t [dict get $thresholds [dict get $it pos]]
            set r [lithe::latchsearch::result $it]
            if {$r < $t || $r - $t > 2.5 / 4096} { incr bad }
        }
        lappend out $::relaxed $bad
    }
    set out
} -result {98 0 14 0}

# A search from the full bracket runs one load alone (the middle of its
# coarse loads) until it has halved the bracket coarse_halvings times,
# then the others join at the coarse bracket's passing end: where every
# one passes there, all are searched on; where one fails, the value lies
# above it and the search widens upward at the loads that failed.  Every
# probe of a load, round by round (rounds counted from 0).
proc log_outcome {ctx arc it tag state ref} {
    lassign [dict get $state outputs [dict get $state where $tag]] x load
    lassign [split $tag _] - role li
    lappend ::log([dict get $it pos]) [list [dict get $state round] $role $load $x]
    list [expr {$x >= [threshold [dict get $it pos] $load]}] 0.25
}
proc log_drive {items} {
    array unset ::log
    set steps [dict create probe fake_probe outcome log_outcome describe fake_describe decks fake_decks]
    set state [dict create items $items round 0]
    set rounds 0
    while 1 {
        lassign [lithe::latchsearch::rounds {} [list {timing_type setup_falling}] $state $steps] decks state
        if {![llength $decks]} break
        incr rounds
        dict set state outputs [dict create {*}[concat {*}[lmap d $decks { list [dict get $d id] [dict get $d text] }]]]
    }
    return [list $rounds [dict get $state items]]
}
# The first round in which each load was probed.
proc first_rounds {pos} {
    set out {}
    foreach r $::log($pos) {
        lassign $r round role load
        if {![dict exists $out $load]} { dict set out $load $round }
    }
    return $out
}
set coarse4 {0.0005 0.00343455 0.0235923 0.162058}
test search-coarse-1 {from the full bracket: the middle load (the heavier of the two middle ones) alone through coarse_halvings halvings, the others first probed in the round after, at the coarse bracket's passing end; the result within the resolution of the largest threshold and that load ruling, in either order of the loads} -body {
    set saved [info body threshold]
    # thresholds 4, 2, 0 and 6 ps apart: the lightest rules
    proc threshold {pos load} { dict get {0.0005 0.2061 0.00343455 0.2041 0.0235923 0.2021 0.162058 0.2001} $load }
    set out {}
    foreach loads [list $coarse4 [lreverse $coarse4]] {
        lassign [log_drive [list [lithe::latchsearch::item [dict create ai 0] {0 rise} {0 0} -1.0 1.5 0 $loads]]] n done
        set it [lindex $done 0]
        set v [lithe::latchsearch::result $it]
        set fr [first_rounds {0 0}]
        set join [lindex $::log(0\ 0) [lsearch -index 1 $::log(0\ 0) jn]]
        lappend out [dict get $fr 0.0235923] [lsort -unique [lmap l {0.0005 0.00343455 0.162058} { dict get $fr $l }]] \
            [expr {[lindex $join 3] - -1.0 >= 2.5 / 64 * (1 - 1e-9)}] [expr {$v >= 0.2061 && $v - 0.2061 <= 2.5 / 4096}] [lithe::latchsearch::ruling $it]
    }
    proc threshold {pos load} $saved
    list $lithe::latchsearch::coarse_halvings $out
} -result {6 {0 7 1 1 0.0005 0 7 1 1 0.0005}}

test search-coarse-2 {a load set aside whose threshold lies above the coarse bracket's passing end: the search widens upward from there at that load alone (the loads that passed leave it) and ends within the resolution above it; one below every other, where all pass at the join, ends within the resolution of the largest} -body {
    set saved [info body threshold]
    set out {}
    foreach far {0.5 -0.5} {
        proc threshold {pos load} [list expr "\$load == 0.162058 ? $far : 0.2"]
        lassign [log_drive [list [lithe::latchsearch::item [dict create ai 0] {0 rise} {0 0} -1.0 1.5 0 $::coarse4]]] n done
        set it [lindex $done 0]
        set v [lithe::latchsearch::result $it]
        set m [expr {max($far, 0.2)}]
        set ups [llength [lsearch -all -index 1 $::log(0\ 0) w]]
        lappend out [expr {$v >= $m && $v - $m <= 2.5 / 4096}] [lithe::latchsearch::ruling $it] [expr {$ups > 0}]
    }
    proc threshold {pos load} $saved
    set out
} -result {1 0.162058 1 1 0.0005 0}

# A load the refinement brings in that fails at the passing end and ties
# within one final bracket (most such loads, at the criterion's scale):
# one climb probe, one final bracket above the passing end, passes, and
# the search ends there with that load ruling.
test search-climb-1 {a refined load 1.4 final brackets above the coarse loads' largest threshold, within one above the passing end: one climb probe, one final bracket up (load_climb), and the search ends within the resolution above it, that load ruling} -body {
    set saved [info body threshold]
    set res [expr {2.5 / 4096}]
    proc threshold {pos load} [list expr "\$load == 0.00131045 ? 0.1 + 1.4 * $res : 0.1 - 0.01 * log(\$load / 0.0005)"]
    lassign [log_drive [list [lithe::latchsearch::item [dict create ai 0] {0 rise} {0 0} -1.0 1.5 0 {0.0005 0.00343455} 1 $::grid7]]] n done
    proc threshold {pos load} $saved
    set it [lindex $done 0]
    set v [lithe::latchsearch::result $it]
    set ups [lmap r $::log(0\ 0) { expr {[lindex $r 1] eq "up" ? [lindex $r 3] : [continue]} }]
    # the passing end the refined load failed at
    set fhi [lindex [lmap r $::log(0\ 0) { expr {[lindex $r 1] eq "fhi" && [lindex $r 2] == 0.00131045 ? [lindex $r 3] : [continue]} }] 0]
    list [lithe::spec::get criterion loads climb] [llength $ups] [expr {abs([lindex $ups 0] - $fhi - $res) < 1e-12}] \
        [expr {$v >= 0.1 + 1.4 * $res && $v - (0.1 + 1.4 * $res) <= $res}] [lithe::latchsearch::ruling $it]
} -result {1 1 1 1 0.00131045}

# A search that starts from another's result sets aside, beside the coarse
# loads, only the ends of that result's ruling loads and the nearest load
# it ran on either side of each: a plateau of ties stands by its ends.
test search-around-1 {the loads set aside from a result whose last loads in the search are a plateau of six ties: its lightest and heaviest and their neighbours, not every tie; from a single ruling load, it and its two neighbours} -body {
    set loads {0.0005 0.001 0.002 0.003 0.004 0.005 0.006 0.007 0.008 0.02}
    set plateau [dict create loads $loads alive {2 3 4 5 6 7}]
    set single [dict create loads [lreverse $loads] alive {4}]
    list [lsort -real [lithe::latchsearch::around_ruling $plateau]] [lsort -real [lithe::latchsearch::around_ruling $single]]
} -result {{0.001 0.002 0.003 0.006 0.007 0.008} {0.004 0.005 0.006}}

cleanupTests
