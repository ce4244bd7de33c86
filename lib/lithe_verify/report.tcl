# report.md: per temperature, whether the library extrapolates the models,
# and every sign-off figure with its bound and verdict; figures gives the
# same verdicts as a list for tests and for comparing runs.
package provide lithe::report 0.1
package require lithe::vseq
package require lithe::provenance

namespace eval lithe::report {}

proc lithe::report::pct {x} { return [format %.2f%% [expr {$x * 100}]] }
proc lithe::report::spct {x} { return [format %+.2f%% [expr {$x * 100}]] }
proc lithe::report::tc {r} { return [format %g [dict get $r temp]] }
proc lithe::report::ok {b} { return [expr {$b ? "pass" : "**FAIL**"}] }

# The key of a worst-dict ({key {share ...}}) with the largest share.
proc lithe::report::worst_key {worst} {
    set best ""
    set bs -1
    dict for {k v} $worst {
        if {[lindex $v 0] > $bs} { set bs [lindex $v 0]; set best $k }
    }
    return $best
}

# Verdict of every figure: a list of {name pass}.
proc lithe::report::figures {R} {
    set f {}
    lassign [dict get $R models] path same
    lappend f [list "models $path unchanged since characterisation" $same]
    dict for {cell l} [dict get $R lvs] {
        lappend f [list "LVS $cell" [lindex $l 2]]
    }
    dict for {cell l} [dict get $R netlists] {
        lappend f [list "netlist $cell is the LVS-checked one" [lindex $l 2]]
    }
    foreach r [dict get $R libs] {
        set n [dict get $r name]
        lappend f [list "extrapolation marked $n" [expr {[dict get $r extrapolated] == [dict get $r marked]}]]
        lappend f [list "OpenSTA read $n" [dict get $r sta ok]]
        lappend f [list "lint $n" [expr {![llength [dict get $r lint problems]]}]]
        lappend f [list "Yosys/ABC $n" [dict get $r yosys ok]]
        if {[dict exists $r latch]} { lappend f [list "OpenSTA latch setup/hold $n" [dict get $r latch ok]] }
        if {[dict size [dict get $r kit]]} {
            dict for {cell per} [dict get $r kit arcs] {
                dict for {ai modes} $per {
                    dict for {mode m} $modes {
                        lappend f [list "kit $mode $n $cell $ai" [lindex $m 5]]
                    }
                }
            }
            dict for {cell per} [dict get $r kit caps] {
                dict for {pin attrs} $per {
                    dict for {a v} $attrs {
                        lappend f [list "kit $a $n $cell $pin" [lindex $v 0]]
                    }
                }
            }
        }
        dict for {cell per} [dict get $r entries] {
            dict for {ai m} $per {
                lappend f [list "entries $n $cell $ai" [expr {![llength [dict get $m fails]]}]]
            }
        }
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    lappend f [list "$a $n $cell $pin" [lindex $v 0]]
                }
            }
        }
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                lappend f [list "unseen $n $cell $ai" [expr {![llength [dict get $m fails]]}]]
            }
        }
        # the latch's setup, hold and pulse-width entries (lithe::vseq)
        lappend f {*}[lithe::vseq::figures $r]
    }
    foreach p [dict get $R planted faults] {
        lappend f [list "planted fault [dict get $p name]" [dict get $p ok]]
    }
    lappend f [list "planted faults" [dict get $R planted ok]]
    return $f
}

proc lithe::report::passes {R} {
    foreach fig [figures $R] {
        if {![lindex $fig 1]} { return 0 }
    }
    return 1
}

proc lithe::report::markdown {R} {
    set libs [lsort -command {apply {{a b} {expr {[dict get $a temp] < [dict get $b temp] ? -1 : [dict get $a temp] > [dict get $b temp]}}}} [dict get $R libs]]
    set o "# LITHE sign-off report\n\n"
    append o "[lithe::provenance::line [dict get $R provenance]]\n\n"
    append o "Libraries in `[dict get $R dir]`. Verdict: [expr {[passes $R] ? "every figure within its bound" : "**some figures miss their bound** (marked FAIL)"}].\n\n"
    append o "## Temperatures\n\n| temperature | library | extrapolation of the models | marked in the library |\n|---|---|---|---|\n"
    foreach r $libs {
        append o "| [tc $r] C | [dict get $r name] | [expr {[dict get $r extrapolated] ? "yes (>= 125 C)" : "no"}] | [expr {[dict get $r marked] ? "yes" : "no"}] [ok [expr {[dict get $r extrapolated] == [dict get $r marked]}]] |\n"
    }
    append o "\nAt and above 125 C the sky130 models are used beyond the temperatures they were fitted for: those libraries extrapolate the models, and say so in their header.\n"

    lassign [dict get $R models] mpath msame
    append o "\n## 1. Netlists (the verifier's own Magic extraction, Netgen LVS against the kit netlist)\n\n"
    append o "Models: `$mpath`, [expr {$msame ? "unchanged since characterisation" : "**changed since characterisation**"}].\n\n"
    append o "| cell | netlist | LVS | the library's netlist is this one | verdict |\n|---|---|---|---|---|\n"
    dict for {cell l} [dict get $R lvs] {
        lassign $l mode res pass
        set same [lindex [dict get $R netlists $cell] 2]
        append o "| $cell | $mode | [expr {$res eq "" ? "-" : $res}] | [expr {$same ? "yes" : "no"}] | [ok [expr {$pass && $same}]] |\n"
    }

    append o "\n## 2. OpenSTA reads every library; lint\n\n| library | exit | Warning/Error lines | sentinel | lint problems | verdict |\n|---|---|---|---|---|---|\n"
    foreach r $libs {
        set s [dict get $r sta]
        set lp [llength [dict get $r lint problems]]
        append o "| [dict get $r name] | [dict get $s exit] | [llength [dict get $s messages]] | [dict get $s sentinel] | $lp | [ok [expr {[dict get $s ok] && !$lp}]] |\n"
    }
    foreach r $libs {
        foreach p [dict get $r lint problems] { append o "- lint [dict get $r name]: $p\n" }
        foreach p [dict get $r lint notes] { append o "- note [dict get $r name]: $p\n" }
    }

    append o "\n## 3. Yosys + ABC map a design onto each library (check -assert, only the library's cells)\n\n| library | design | cells used | verdict |\n|---|---|---|---|\n"
    foreach r $libs {
        set y [dict get $r yosys]
        set cells {}
        dict for {c n} [dict get $y cells] { lappend cells "$n x $c" }
        append o "| [dict get $r name] | [dict get $y design] | [join $cells {, }] | [ok [dict get $y ok]] |\n"
        if {[dict exists $r latch]} { append o "| [dict get $r name] | OpenSTA [dict get $r latch design]: setup/hold at the latch's D, library time / its table at OpenSTA's slews | [dict get $r latch summary] | [ok [dict get $r latch ok]] |\n" }
    }

    append o "\n## 4. Against the kit's tables and pin capacitances\n\n"
    append o "Median of |LITHE - kit| / kit over every point of each of cell_rise, cell_fall, rise_transition and fall_transition at the kit's own indices (no interpolation: the library's entries where the kit's indices are among its own, else the verifier's runs at the kit's points); the figure is the table whose median takes the largest share of its bound, and every table must be within its own. The kit ships tt only at 25 and 100 C. Bounds: 10% extracted and rc, 25% plain netlist; on the extracted and rc netlists, 20% for cell_rise and rise_transition of a cell whose output pull-up is single pfet fingers (the kit's own tables give that device less drive than its multi-finger cells give it: doc/kit-agreement.md).\n\n"
    append o "| temperature | cell | arc | netlist | output pull-up | compared at | points | median per table (cell_rise, cell_fall, rise_transition, fall_transition) | figure (worst table) | worst point | bound | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit arcs] {
            dict for {ai modes} $per {
                set arc [dict get $r entries $cell $ai arc]
                dict for {mode m} $modes {
                    lassign $m med max n bound where pass per_table worst_q class
                    set pt [join [lmap q {cell_rise cell_fall rise_transition fall_transition} { pct [dict get $per_table $q] }] ", "]
                    append o "| [tc $r] C | $cell | $arc | $mode | [expr {$class ? "single fingers" : "parallel fingers"}] | $where | $n | $pt | [pct $med] ($worst_q) | [pct $max] | [pct $bound] | [ok $pass] |\n"
                }
            }
        }
    }
    append o "\nPin capacitance against the kit's (bound 10% extracted and rc, 25% plain netlist), LITHE - kit:\n\n| temperature | cell | pin | capacitance | rise_capacitance | fall_capacitance | verdict |\n|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit caps] {
            dict for {pin attrs} $per {
                set cols {}
                set pass 1
                foreach a {capacitance rise_capacitance fall_capacitance} {
                    if {![dict exists $attrs $a]} { lappend cols "-"; continue }
                    lassign [dict get $attrs $a] p got kv rel
                    if {!$p} { set pass 0 }
                    lappend cols "[format %.6f $got] / [format %.6f $kv] ([spct $rel])"
                }
                append o "| [tc $r] C | $cell | $pin | [join $cols { | }] | [ok $pass] |\n"
            }
        }
    }

    lassign [dict get $R entry_bound] eb ef why
    append o "\n## 5. Table entries against the verifier's own runs at their indices\n\n"
    append o "Every entry of every library. The verifier reads each library and builds its own decks at the tables' indices (a PULSE driver, one input edge per transient, the input's crossing taken from the stimulus, the output's direction from the library's function and the table it feeds from the library's timing_sense; an arc from a latch's enable, marked with its timing_type, has a deck of its own: the latch set to the old value while transparent and closed, the data moved to the new value, then the enable's measured edge; the value the output takes names the table, rising cell_rise). Bound: max([pct $eb], [format %g [expr {$ef * 1e12}]] ps).\n\n"
    append o "Why this bound: $why\n\n"
    append o "One row per arc and temperature, with the worst of its four tables.\n\n"
    append o "| temperature | cell | arc | entries checked / in the tables | worst error | quantity | at (slew, load) | library / SPICE | failing | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r entries] {
            dict for {ai m} $per {
                set wq [worst_key [dict get $m worst]]
                lassign [dict get $m worst $wq] share rel err s c got ref
                set nf [llength [dict get $m fails]]
                append o "| [tc $r] C | $cell | [dict get $m arc] | [dict get $m entries] / [dict get $m in_tables] | [format %.4f%% [expr {$rel * 100}]] | $wq | [format %.4g $s], [format %.4g $c] | [format %.5f $got] / [format %.5f $ref] | $nf | [ok [expr {$nf == 0}]] |\n"
            }
        }
    }

    lassign [dict get $R cap_bound] cb cwhy
    append o "\n## 6. Pin capacitance against the verifier's own constant-current measurement\n\nBound: [pct $cb]. $cwhy\n\n"
    append o "| temperature | cell | pin | capacitance, library / verifier (pF) | rise | fall | worst error | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                set cols {}
                set worst 0.0
                set pass 1
                foreach a {capacitance rise_capacitance fall_capacitance} {
                    if {![dict exists $attrs $a]} { lappend cols "-"; set pass 0; continue }
                    lassign [dict get $attrs $a] p got ref rel
                    if {!$p} { set pass 0 }
                    if {$rel eq "missing" || $got eq ""} { lappend cols "missing"; continue }
                    lappend cols "[format %.6f $got] / [format %.6f $ref]"
                    set worst [expr {max($worst, $rel)}]
                }
                append o "| [tc $r] C | $cell | $pin | [join $cols { | }] | [pct $worst] | [ok $pass] |\n"
            }
        }
    }

    append o "\n## 7. OpenSTA's interpolation against direct runs at points the tables never saw\n\n"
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

    # the latch's setup, hold and pulse-width entries (lithe::vseq)
    append o [lithe::vseq::markdown $libs]

    set p [dict get $R planted]
    append o "\n## 9. Planted faults\n\nCopies of a library, each with one fault, verified as any library is (the verifier's own decks from the copy; OpenSTA on the copy): the full set in [dict get $p library], and in every other library one table entry just past the entry tolerance, on alternating sides. A fault is caught by failures its library itself does not have, on the planted arc, entry or pin; a failure anywhere else is a false report. Faults planted inside a tolerance must raise nothing. Every point a fault touches is one the check simulates (points: touched / simulated).\n\n| fault | library | change | expected | failures on the target | failures elsewhere | points | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach f [dict get $p faults] {
        append o "| [dict get $f name] | [format %g [dict get $f temp]] C | [dict get $f what] | [dict get $f expect] | [dict get $f caught] | [llength [dict get $f elsewhere]] | [dict get $f points] / [dict get $f simulated] | [ok [dict get $f ok]] |\n"
    }

    append o "\n## 10. Cache\n\nThis verify asked for [dict get $R decks] deck(s): [dict get $R runs] ngspice run(s) ([format %.0f [dict get $R core_s]] core-s), [dict get $R hits] from the cache. A rerun of the same script makes none.\n"
    return $o
}
