# The monitor's ring oscillator deck and its figures (report_monitor): a
# ring of one inverting cell, each stage loaded by the next and a wiring
# capacitance, started from alternating levels and read once settled.
package provide lithe_verify::monitor_ring 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::measure
package require lithe_verify::monitor_decks

namespace eval lithe_verify::monitor_decks {}

# The ring's inverting arc: {in out}, or an error.
proc lithe_verify::monitor_decks::ring_arc {info cellname} {
    set cell [cell_of $info $cellname "the ring"]
    set ins [dict get $cell inputs]
    set outs [dict keys [dict get $cell functions]]
    if {[llength $ins] != 1 || [llength $outs] != 1} {
        lithe_error 6823 "monitor: the ring's cell $cellname has inputs {$ins} and outputs {$outs}; a ring stage needs one of each"
    }
    set in [lindex $ins 0]
    set out [lindex $outs 0]
    if {[lithe::func::sense [dict get $cell functions $out] $in $ins] ne "negative_unate"} {
        lithe_error 6824 "monitor: the ring's cell $cellname: $out = [dict get $cell functions $out] does not invert $in; a ring of an odd number of stages needs an inverting cell"
    }
    return [list $in $out]
}

# The ring's period as the library estimates it (s): 2 x stages x the
# mean of cell_rise and cell_fall at the stage's load, the input slew the
# table's own transition there (three rounds).  Only the deck's time
# windows come from it.
proc lithe_verify::monitor_decks::ring_estimate {info cellname stages load_pf} {
    lassign [ring_arc $info $cellname] in out
    set cell [dict get $info cells $cellname]
    set arc ""
    foreach a [dict get $cell arcs] {
        if {[dict get $a related_pin] eq $in && [dict get $a pin] eq $out} { set arc $a; break }
    }
    if {$arc eq ""} {
        lithe_error 6825 "monitor: [dict get $info path]: cell $cellname has no timing arc from $in"
    }
    set cin [expr {[dict exists $cell caps $in capacitance] ? [dict get $cell caps $in capacitance] : 0.0}]
    set load [expr {$load_pf / ([dict get $info units cap] * 1e12) + $cin}]
    set slew [lindex [dict get $arc index_1] 0]
    set d 0.0
    foreach round {1 2 3} {
        set d 0.0
        set t 0.0
        foreach e {rise fall} {
            set d [expr {$d + [lookup $arc cell_$e $slew $load] / 2.0}]
            set t [expr {$t + [lookup $arc ${e}_transition $slew $load] / 2.0}]
        }
        set slew $t
    }
    return [expr {2.0 * $stages * $d * [dict get $info units time]}]
}

# Bilinear lookup in a table of a libinfo arc, clamped to its grid.
proc lithe_verify::monitor_decks::lookup {arc q x y} {
    set i1 [dict get $arc index_1]
    set i2 [dict get $arc index_2]
    set rows [dict get $arc tables $q]
    lassign [bracket $i1 $x] a fa
    lassign [bracket $i2 $y] b fb
    set v00 [lindex $rows $a $b]
    set v01 [lindex $rows $a [expr {$b + 1}]]
    set v10 [lindex $rows [expr {$a + 1}] $b]
    set v11 [lindex $rows [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $fa) * ((1 - $fb) * $v00 + $fb * $v01) + $fa * ((1 - $fb) * $v10 + $fb * $v11)}]
}

proc lithe_verify::monitor_decks::bracket {idx x} {
    set n [llength $idx]
    if {$n < 2} { return {0 0.0} }
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
    set lo [lindex $idx $k]
    set hi [lindex $idx [expr {$k + 1}]]
    set f [expr {min(1.0, max(0.0, ($x - $lo) / double($hi - $lo)))}]
    return [list $k $f]
}

# The ring deck at the library's temperature.  ring: dict cell stages
# wire_load (pF); net: the cell's netlist {netlist subckt ports}.  ->
# {text plan}: plan dict stages settle vdd level (the trip level, V) and
# measures {node dir n measure}.
proc lithe_verify::monitor_decks::ring_deck {info ring net models options cond} {
    variable tstep
    set cellname [dict get $ring cell]
    set n [dict get $ring stages]
    if {![string is integer -strict $n] || $n < 3 || $n % 2 == 0} {
        lithe_error 6826 "monitor: the ring's stages '$n' is not an odd count of at least 3"
    }
    lassign [ring_arc $info $cellname] in out
    set vdd [dict get $info vdd]
    set thr [dict get $info thr]
    set wire [expr {[dict get $ring wire_load] * 1e-12}]
    set est [ring_estimate $info $cellname $n [dict get $ring wire_load]]
    # settled after three estimated periods; two more measured, with room
    set settle [expr {3.0 * $est}]
    set tstop [expr {$settle + 3.5 * $est}]
    set lines {}
    set ic {}
    for {set k 1} {$k <= $n} {incr k} {
        set from [expr {$k == 1 ? "r$n" : "r[expr {$k - 1}]"}]
        lappend lines [x_line s$k $info $cellname $net [dict create $in $from $out r$k] "the ring"]
        lappend lines "Cw$k r$k 0 [g $wire]"
        lappend ic "v(r$k)=[g [expr {$k % 2 ? 0.0 : $vdd}]]"
    }
    set level [expr {$vdd * [dict get $thr out_rise]}]
    set lfall [expr {$vdd * [dict get $thr out_fall]}]
    set meas {}
    set plan {}
    for {set k 1} {$k <= $n} {incr k} {
        foreach dir {rise fall} lv [list $level $lfall] {
            foreach c {1 2} {
                set m [lithe::measure::when r${k}_${dir}_$c v(r$k) $lv $dir $c $settle 1.0 \
                    [dict create cell $cellname arc "ring stage $k" edge $dir point "crossing $c after [g $settle] s" cond $cond]]
                lappend meas [lithe::measure::emit $m]
                lappend plan [list $k $dir $c $m]
            }
        }
    }
    set text [fill monitor_ring.sp [dict create STAGES $n CELL $cellname TEMP [g [dict get $info temp]] \
        COND $cond NETLIST [dict get $net netlist] WIRE "[g [dict get $ring wire_load]] pF" \
        SETTLE "[g [expr {$settle * 1e9}]] ns" MODELS $models OPTIONS $options \
        RAILS [rails $info [list $cellname]] STAGE_LINES [join $lines \n] IC [join $ic] \
        TSTEP [g [expr {$tstep * 1e12}]]p TSTOP [g $tstop] MEASURES [join $meas \n]]]
    check_length "monitor: the ring at [g [dict get $info temp]] C" $text
    return [list $text [dict create stages $n settle $settle measures $plan]]
}

# The ring's figures from its run (s): period (the mean over every node and
# direction of the time between its two crossings), stage (period / 2n), and
# rise and fall: the mean over the stages of the time from a stage input's
# crossing to the output's opposite crossing after it.  The stages' rise and
# fall delays add up to the period: a run where they do not (within 0.5%)
# is an error, not a figure.
proc lithe_verify::monitor_decks::ring_figures {plan output what} {
    set values [lithe::measure::parse $output]
    set t {}
    foreach p [dict get $plan measures] {
        lassign $p k dir c m
        dict set t $k $dir $c [lithe::measure::value $m $values $output]
    }
    set n [dict get $plan stages]
    set periods {}
    for {set k 1} {$k <= $n} {incr k} {
        foreach dir {rise fall} {
            lappend periods [expr {[dict get $t $k $dir 2] - [dict get $t $k $dir 1]}]
        }
    }
    set period [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]
    foreach p $periods {
        if {abs($p - $period) > 1e-3 * $period} {
            lithe_error 6827 "monitor: $what: the ring's cycles differ by more than 0.1% ([g $p] s against a mean of [g $period] s): it has not settled"
        }
    }
    set sum(rise) 0.0
    set sum(fall) 0.0
    for {set k 1} {$k <= $n} {incr k} {
        set j [expr {$k == 1 ? $n : $k - 1}]
        foreach odir {rise fall} idir {fall rise} {
            # the output's first crossing after the input's first one
            set ti [dict get $t $j $idir 1]
            set to ""
            foreach c {1 2} {
                if {[dict get $t $k $odir $c] > $ti} { set to [dict get $t $k $odir $c]; break }
            }
            if {$to eq "" || $to - $ti > $period / 2.0} {
                lithe_error 6828 "monitor: $what: stage $k's output does not follow its input's $idir within half a period"
            }
            set sum($odir) [expr {$sum($odir) + $to - $ti}]
        }
    }
    if {abs($sum(rise) + $sum(fall) - $period) > 5e-3 * $period} {
        lithe_error 6829 "monitor: $what: the stages' delays add up to [g [expr {$sum(rise) + $sum(fall)}]] s, not the period [g $period] s"
    }
    return [dict create period $period stage [expr {$period / (2.0 * $n)}] \
        rise [expr {$sum(rise) / $n}] fall [expr {$sum(fall) / $n}]]
}

