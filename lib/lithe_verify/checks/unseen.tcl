# OpenSTA's interpolation of every library against the verifier's runs at
# points the tables never saw: every midpoint between adjacent indices
# (both indices) and seeded random points inside the grid, each arc's four
# tables; the bound max(5%, 2 ps) of the specification.  One sta run per
# library asks every arc (lithe_verify::sta_query).
package provide lithe_verify::check::unseen 0.1
package require lithe::cmdargs
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::sample
package require lithe_verify::delays
package require lithe_verify::libinfo
package require lithe_verify::sta_query
package require lithe_verify::plant
package require lithe_verify::fmt

namespace eval lithe_verify::check::unseen {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::fmt::*
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

lithe_verify::registry::register unseen {
    order 90
    title "OpenSTA's interpolation against direct runs at points the tables never saw"
    jobs lithe_verify::check::unseen::jobs
    collect lithe_verify::check::unseen::collect
    judge lithe_verify::check::unseen::judge
    keys lithe_verify::check::unseen::keys
    figures lithe_verify::check::unseen::figures
    misses lithe_verify::check::unseen::misses
    markdown lithe_verify::check::unseen::markdown
}

# A deck per row of every arc's midpoints (m<i>_<j>) and one for its random
# points (r<k>), at steps that follow the output.
proc lithe_verify::check::unseen::jobs {V infos} {
    return [lithe_verify::delays::every_arc $V $infos {apply {{info cellname ai arc} { list m [lithe_verify::sample::mids $arc] r [lithe_verify::sample::random $info $cellname $ai $arc] }}} 0]
}

proc lithe_verify::check::unseen::collect {V infos meta outs} {
    return [lithe_verify::delays::collect $V $infos $meta $outs]
}

proc lithe_verify::check::unseen::judge {V info D} {
    return [dict create unseen [unseen_check $info $D]]
}

# {unseen CELL AI QUANTITY TAG} per point outside its bound.
proc lithe_verify::check::unseen::keys {r} {
    return [lithe_verify::delays::fail_keys unseen [dict get $r unseen]]
}

proc lithe_verify::check::unseen::figures {R} {
    return [lithe_verify::delays::figures unseen $R unseen points]
}

# An accuracy gate: each arc whose interpolation misses, with its worst
# point ("1.23 of the bound, cell_fall midpoint at 0.5 ns, 0.01 pF, 25 C").
proc lithe_verify::check::unseen::misses {R} {
    set out {}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                if {![llength [dict get $m fails]]} continue
                lassign [worst_key [dict get $m worst]] q kind
                lassign [dict get $m worst [list $q $kind]] share rel err s c
                lappend out [dict create figure "unseen [dict get $r name] $cell $ai" cell $cell gate unseen \
                    text [format "%.2f of the bound (%s) %s %s %s at %.4g ns, %.4g pF, %g C" $share [pct $rel] \
                        [string map {" " ""} [dict get $m arc]] $q $kind $s $c [dict get $r temp]]]
            }
        }
    }
    return $out
}

proc lithe_verify::check::unseen::markdown {R libs} {
    set o ""
    append o "Every midpoint between adjacent indices (both indices) of every library, and seeded random points inside the grid (uniform in log slew and log load), OpenSTA's value from each library against the verifier's run. Bound: max(5%, 2 ps) on every delay and transition of every arc.\n\n"
    append o "One row per arc and temperature, with its worst point over the four tables (by share of the allowed error).\n\n"
    append o "| temperature | cell | arc | points checked / midpoints and random points | worst | error | at (slew, load) | STA / SPICE | share of the bound | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                set key [worst_key [dict get $m worst]]
                lassign $key q kind
                lassign [dict get $m worst $key] share rel err s c got ref bound
                append o "| [tc $r] C | $cell | [dict get $m arc] | [dict get $m points] / [dict get $m in_tables] | $q ($kind) | [pct $rel] ([format %.2f [expr {$err * 1000}]] ps) | [format %.4g $s], [format %.4g $c] | [format %.5f $got] / [format %.5f $ref] | [format %.2f $share] | [ok [expr {[llength [dict get $m fails]] == 0}]] |\n"
            }
        }
    }
    return $o
}

# The library's points the tables never saw, as OpenSTA is asked for them:
# {queries tags}, queries {cell related_pin pin {{slew load} ...}} per arc
# (lithe_verify::sta_query::lib_values), tags {cell ai tag slew load} per
# point in the order of the values it returns.
proc lithe_verify::check::unseen::queries {info} {
    set queries {}
    set tags {}
    dict for {cellname cell} [dict get $info cells] {
        set ai 0
        foreach arc [dict get $cell arcs] {
            # a planted copy's target arc alone, as its decks
            if {![lithe_verify::plant::in_scope $info arc $cellname $ai]} { incr ai; continue }
            set pts {}
            foreach row [concat [lithe_verify::sample::mids $arc] [lithe_verify::sample::random $info $cellname $ai $arc]] {
                foreach pt $row {
                    lassign $pt t s c
                    lappend pts [list $s $c]
                    lappend tags [list $cellname $ai $t $s $c]
                }
            }
            lappend queries [list $cellname [dict get $arc related_pin] [dict get $arc pin] $pts]
            incr ai
        }
    }
    return [list $queries $tags]
}

# OpenSTA's interpolation of the library at the midpoints and the random
# points against the runs there: one sta run for every arc of the library.
proc lithe_verify::check::unseen::unseen_check {info spice} {
    set random_points $lithe_verify::gates::random_points
    set unseen_bound $lithe_verify::gates::unseen_bound
    set unseen_floor $lithe_verify::gates::unseen_floor
    variable quantities
    set tu [expr {[dict get $info units time] / 1e-9}]
    set floor [expr {$unseen_floor / [dict get $info units time]}]
    lassign [queries $info] queries tags
    foreach tg $tags {
        lassign $tg cellname ai t s c
        if {![dict exists $spice delay $cellname $ai $t]} {
            set arc [lindex [dict get $info cells $cellname arcs] $ai]
            lithe_error 6025 "verify [dict get $info name]: cell $cellname arc [lithe_verify::libinfo::arc_label $arc]: no run at point $t ($s, $c)"
        }
    }
    set sta [concat {*}[lithe_verify::sta_query::lib_values [dict get $info path] $queries]]
    set out {}
    foreach tg $tags v $sta {
        lassign $tg cellname ai t s c
        if {![dict exists $out $cellname $ai]} {
            set arc [lindex [dict get $info cells $cellname arcs] $ai]
            dict set out $cellname $ai [dict create arc [lithe_verify::libinfo::arc_label $arc] \
                sense [dict get $arc timing_sense] points 0 \
                in_tables [expr {([llength [dict get $arc index_1]] - 1) * ([llength [dict get $arc index_2]] - 1) + $random_points}] \
                worst {} fails {}]
        }
        set m [dict get $out $cellname $ai]
        dict incr m points
        foreach q $quantities {
            set ref [dict get $spice delay $cellname $ai $t $q]
            # OpenSTA answers in ns
            set got [expr {[dict get $v $q] / $tu}]
            set g [lithe_verify::gates::within $got $ref $unseen_bound $floor]
            if {![dict get $g ok]} { dict lappend m fails [list $q $t $got $ref] }
            set kind [expr {[string index $t 0] eq "m" ? "midpoint" : "random"}]
            set key [list $q $kind]
            if {![dict exists $m worst $key] || [dict get $g share] > [lindex [dict get $m worst $key] 0]} {
                dict set m worst $key [list [dict get $g share] [dict get $g rel] [dict get $g err] $s $c $got $ref $unseen_bound]
            }
        }
        dict set out $cellname $ai $m
    }
    return $out
}
