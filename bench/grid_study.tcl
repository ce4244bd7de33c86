# Study (not a test): which inserted grid points a cell's delay tables
# need, from a verified run on a uniformly refined grid (every interval of
# an index holding one geometric point, -refine {1 1}), running nothing
# (doc/grid-refinement.md, "Per-cell grids").
#   tclsh bench/grid_study.tcl -dir DIR ?-grids FILE?
# DIR: the out folder of the run (verify -dir), LITHE_WORK its work folder:
# the unseen check's decks are asked again and must all come from the
# cache (the run's lib/ tree), else the study stops before any ngspice run.
# The prediction for a grid that drops inserted points: its tables are the
# run's entries at its indices, so OpenSTA's value anywhere is the bilinear
# interpolation of those entries; SPICE is the run's at the random points
# (they do not depend on the grid) and at the midpoints the two grids
# share; at a merged cell's midpoint it is a cubic through the 4 x 4
# nearest entries, corrected by the cubic's residual at the run's
# midpoints around the point.  Share: |STA - SPICE| / max(5%, 2 ps).
# Without -grids: per cell, index and kit interval, the worst share with
# that interval's point alone dropped, per temperature.  -grids FILE: a
# dict cell -> {r1 r2}, r a list of 0/1 per kit interval (1 keeps the
# point); prints each cell's worst share and each temperature's over all
# cells, against the run's.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe_verify::verify
package require lithe_verify::check::unseen
package require lithe::design
package require lithe::liberty

proc usage {} {
    puts stderr "usage: tclsh bench/grid_study.tcl -dir DIR ?-grids FILE?"
    exit 2
}
array set opt {}
foreach {k v} $argv {
    if {$k ni {-dir -grids} || $v eq ""} usage
    set opt($k) $v
}
if {![info exists opt(-dir)]} usage

namespace eval study {
    variable qs {cell_rise cell_fall rise_transition fall_transition}
    # cell -> index_1/index_2 -> the kit's indices
    variable kit {}
}

# The run's points: dict temp -> cell -> ai -> tag -> q -> {sta spice s c},
# and the libraries: dict temp -> libinfo.
proc study::load {dir} {
    variable qs
    set s0 [lithe::runner::stats]
    lassign [lithe_verify::verify::setup $dir] V infos
    set p [lithe_verify::check::unseen::jobs $V $infos]
    set jobs [dict get $p jobs]
    # every deck from the cache, or nothing runs
    set keys [lithe::cache::keys [lmap j $jobs { lindex $j 1 }] [lithe::runner::simulator_version]]
    set found [lithe::cache::get_many [lmap j $jobs k $keys { list $k [lindex $j 0] [lithe::measure::declared [lindex $j 1]] }]]
    set missing [llength [lsearch -all -index 0 -exact $found 0]]
    if {$missing} {
        puts stderr "grid_study: $missing of [llength $jobs] deck(s) are not in the cache: LITHE_WORK is not the run's work folder, or lib/ is not the run's"
        exit 1
    }
    set outs [lithe::runner::run $jobs "grid study"]
    if {[dict get [lithe::runner::stats] runs] != [dict get $s0 runs]} {
        puts stderr "grid_study: ngspice ran"
        exit 1
    }
    set data [lithe_verify::check::unseen::collect $V $infos [dict get $p plan] $outs]
    # the kit's indices of each cell (-from_kit's grid)
    variable kit
    dict for {cellname -} [dict get $V manifest cells] {
        set tab [lithe::design::kit_delay_table [lithe::liberty::read_cell [dict get $V kit header_lib] $cellname]]
        foreach ix {index_1 index_2} {
            dict set kit $cellname $ix [lithe::liberty::numbers [lithe::liberty::cattr $tab $ix]]
        }
    }
    set P {}
    set L {}
    foreach info $infos {
        set temp [format %g [dict get $info temp]]
        dict set L $temp $info
        set tu [expr {[dict get $info units time] / 1e-9}]
        lassign [lithe_verify::check::unseen::queries $info] queries tags
        set spice [dict get $data [dict get $info path]]
        foreach tg $tags v [concat {*}[lithe_verify::sta_query::lib_values [dict get $info path] $queries]] {
            lassign $tg cellname ai t s c
            foreach q $qs {
                dict set P $temp $cellname $ai $t $q [list [expr {[dict get $v $q] / $tu}] \
                    [dict get $spice delay $cellname $ai $t $q] $s $c]
            }
        }
    }
    return [list $L $P]
}

proc study::share {got ref floor} {
    return [expr {abs($got - $ref) / max($lithe_verify::gates::unseen_bound * abs($ref), $floor)}]
}

# The interval of idx that holds x (the last one beyond it).
proc study::seg {idx x} {
    for {set i 0} {$i + 2 < [llength $idx]} {incr i} {
        if {$x <= [lindex $idx $i+1]} break
    }
    return $i
}

proc study::bilinear {i1 i2 T s c} {
    set i [seg $i1 $s]
    set j [seg $i2 $c]
    set u [expr {($s - [lindex $i1 $i]) / double([lindex $i1 $i+1] - [lindex $i1 $i])}]
    set v [expr {($c - [lindex $i2 $j]) / double([lindex $i2 $j+1] - [lindex $i2 $j])}]
    return [expr {(1 - $u) * (1 - $v) * [lindex $T $i $j] + (1 - $u) * $v * [lindex $T $i $j+1]
        + $u * (1 - $v) * [lindex $T $i+1 $j] + $u * $v * [lindex $T $i+1 $j+1]}]
}

# Lagrange weights of the 4 points of idx nearest x: {first weights}.
proc study::lagrange {idx x} {
    set lo [expr {max(0, min([seg $idx $x] - 1, [llength $idx] - 4))}]
    set pts [lrange $idx $lo [expr {$lo + 3}]]
    set w {}
    foreach a $pts {
        set p 1.0
        foreach b $pts {
            if {$b != $a} { set p [expr {$p * ($x - $b) / ($a - $b)}] }
        }
        lappend w $p
    }
    return [list $lo $w]
}

proc study::cubic {i1 i2 T s c} {
    lassign [lagrange $i1 $s] lo1 w1
    lassign [lagrange $i2 $c] lo2 w2
    set v 0.0
    set a $lo1
    foreach wa $w1 {
        set b $lo2
        foreach wb $w2 {
            set v [expr {$v + $wa * $wb * [lindex $T $a $b]}]
            incr b
        }
        incr a
    }
    return $v
}

proc study::midpoints {idx} {
    return [lmap a [lrange $idx 0 end-1] b [lrange $idx 1 end] { expr {($a + $b) / 2.0} }]
}

# SPICE at (s, c) from the run: the cubic, corrected by its residual at the
# run's midpoints around the point (bilinear between the four).
proc study::spice_at {pts i1 i2 T q s c} {
    set m1 [midpoints $i1]
    set m2 [midpoints $i2]
    set i [seg $m1 $s]
    set j [seg $m2 $c]
    set u [expr {max(0.0, min(1.0, ($s - [lindex $m1 $i]) / ([lindex $m1 $i+1] - [lindex $m1 $i])))}]
    set v [expr {max(0.0, min(1.0, ($c - [lindex $m2 $j]) / ([lindex $m2 $j+1] - [lindex $m2 $j])))}]
    set r 0.0
    foreach di {0 1} wu [list [expr {1 - $u}] $u] {
        foreach dj {0 1} wv [list [expr {1 - $v}] $v] {
            set ii [expr {$i + $di}]
            set jj [expr {$j + $dj}]
            set run [lindex [dict get $pts m${ii}_$jj $q] 1]
            set r [expr {$r + $wu * $wv * ($run - [cubic $i1 $i2 $T [lindex $m1 $ii] [lindex $m2 $jj]])}]
        }
    }
    return [expr {[cubic $i1 $i2 $T $s $c] + $r}]
}

# The positions of the kit's indices (kitidx) in a run's index when every
# kit interval holds one inserted point there, else {}.
proc study::kit_positions {idx kitidx} {
    set out {}
    set p 0
    foreach k $kitidx {
        if {$p >= [llength $idx] || abs([lindex $idx $p] - $k) > 1e-6 * $k} { return {} }
        lappend out $p
        incr p 2
    }
    if {[lindex $out end] != [llength $idx] - 1} { return {} }
    return $out
}

# The positions a grid keeps: r (0/1 per kit interval) on a refined index;
# every position of an index that is not.
proc study::keep {idx kitidx r} {
    set kp [kit_positions $idx $kitidx]
    if {![llength $kp]} {
        set out {}
        for {set k 0} {$k < [llength $idx]} {incr k} { lappend out $k }
        return $out
    }
    set out {0}
    foreach p [lrange $kp 0 end-1] keep $r {
        if {$keep} { lappend out [expr {$p + 1}] }
        lappend out [expr {$p + 2}]
    }
    return $out
}

# Worst share of one cell at one temperature on the grid {r1 r2}:
# {share where}.
proc study::cell_worst {info pts cellname r1 r2} {
    variable kit
    variable qs
    set floor [expr {$lithe_verify::gates::unseen_floor / [dict get $info units time]}]
    set worst {0 ""}
    set ai 0
    foreach arc [dict get $info cells $cellname arcs] {
        set i1 [dict get $arc index_1]
        set i2 [dict get $arc index_2]
        set p1 [keep $i1 [dict get $kit $cellname index_1] $r1]
        set p2 [keep $i2 [dict get $kit $cellname index_2] $r2]
        set c1 [lmap p $p1 { lindex $i1 $p }]
        set c2 [lmap p $p2 { lindex $i2 $p }]
        set ap [dict get $pts $ai]
        # the grid's midpoints (the run's own where both intervals are
        # kept) and the random points
        set check {}
        foreach s [midpoints $c1] a [lrange $p1 0 end-1] b [lrange $p1 1 end] {
            foreach c [midpoints $c2] a2 [lrange $p2 0 end-1] b2 [lrange $p2 1 end] {
                lappend check [list [expr {$b - $a == 1 && $b2 - $a2 == 1 ? "m${a}_$a2" : ""}] $s $c]
            }
        }
        foreach t [dict keys $ap r*] { lappend check [list $t {} {}] }
        foreach q $qs {
            set T [dict get $arc tables $q]
            set CT [lmap p $p1 { set row [lindex $T $p]; lmap pc $p2 { lindex $row $pc } }]
            foreach pt $check {
                lassign $pt t s c
                if {$t ne ""} {
                    lassign [dict get $ap $t $q] - ref s c
                } else {
                    set ref [spice_at $ap $i1 $i2 $T $q $s $c]
                }
                set sh [share [bilinear $c1 $c2 $CT $s $c] $ref $floor]
                if {$sh > [lindex $worst 0]} {
                    set worst [list $sh [format "%s %s at %.4g ns, %.4g pF" [lithe_verify::libinfo::arc_label $arc] $q $s $c]]
                }
            }
        }
        incr ai
    }
    return $worst
}

lassign [study::load $opt(-dir)] L P
set temps [lsort -real [dict keys $L]]
set cells [dict keys [dict get $L [lindex $temps 0] cells]]
set all1 {1 1 1 1 1 1}
# the run's own worst share per cell and temperature
foreach t $temps {
    set limit($t) 0
    foreach cell $cells {
        set w [study::cell_worst [dict get $L $t] [dict get $P $t $cell] $cell $all1 $all1]
        set today($t,$cell) [lindex $w 0]
        set limit($t) [expr {max($limit($t), [lindex $w 0])}]
    }
}
puts "worst share of the run per temperature: [join [lmap t $temps { format "%s C %.3f" $t $limit($t) }] {, }]"
if {![info exists opt(-grids)]} {
    foreach cell $cells {
        puts "\n$cell (worst share per temperature with that interval's point alone dropped)"
        set arc [lindex [dict get $L [lindex $temps 0] cells $cell arcs] 0]
        foreach ix {1 2} {
            set kp [study::kit_positions [dict get $arc index_$ix] [dict get $study::kit $cell index_$ix]]
            if {![llength $kp]} { puts "  index_$ix: not refined"; continue }
            for {set k 0} {$k < [llength $kp] - 1} {incr k} {
                set r [lreplace $all1 $k $k 0]
                set row {}
                foreach t $temps {
                    lassign [expr {$ix == 1 ? [list $r $all1] : [list $all1 $r]}] r1 r2
                    set w [lindex [study::cell_worst [dict get $L $t] [dict get $P $t $cell] $cell $r1 $r2] 0]
                    lappend row [format "%.3f%s" $w [expr {$w > $limit($t) ? "*" : " "}]]
                }
                puts "  index_$ix interval $k: [join $row {  }]"
            }
        }
    }
    puts "\n* above the run's worst at that temperature"
    exit 0
}
set f [open $opt(-grids)]
set grids [read $f]
close $f
foreach t $temps {
    set worst 0
    set at ""
    foreach cell $cells {
        lassign [expr {[dict exists $grids $cell] ? [dict get $grids $cell] : [list $all1 $all1]}] r1 r2
        lassign [study::cell_worst [dict get $L $t] [dict get $P $t $cell] $cell $r1 $r2] w where
        puts [format "%6s C  %-40s %.3f (run %.3f)  %s" $t $cell $w $today($t,$cell) $where]
        if {$w > $worst} { set worst $w; set at "$cell $where" }
    }
    puts [format "%6s C  worst %.3f against the run's %.3f: %s\n" $t $worst $limit($t) [expr {$worst <= $limit($t) ? "not above" : "ABOVE"}]]
}
