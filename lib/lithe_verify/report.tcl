# report.md: per temperature, whether the library extrapolates the models,
# and every sign-off figure with its bound and verdict.
package provide lithe::report 0.1

namespace eval lithe::report {}

proc lithe::report::pct {x} { return [format %.2f%% [expr {$x * 100}]] }
proc lithe::report::tc {r} { return [format %g [dict get $r temp]] }
proc lithe::report::ok {b} { return [expr {$b ? "pass" : "**FAIL**"}] }

# Verdict of every figure; the same rules as the markdown shows.
proc lithe::report::figures {R} {
    set f {}
    dict for {cell l} [dict get $R lvs] {
        lappend f [list "LVS $cell" [lindex $l 2]]
    }
    foreach r [dict get $R libs] {
        set n [dict get $r name]
        lappend f [list "extrapolation marked $n" [expr {[dict get $r extrapolated] == [dict get $r marked]}]]
        lappend f [list "OpenSTA read $n" [dict get $r sta ok]]
        lappend f [list "lint $n" [expr {![llength [dict get $r lint problems]]}]]
        lappend f [list "Yosys/ABC $n" [dict get $r yosys ok]]
        dict for {cell per} [dict get $r kit] {
            dict for {ai modes} $per {
                dict for {mode m} $modes {
                    lassign $m med max n bound where ok
                    lappend f [list "kit $mode $n $cell $ai" $ok]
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
        dict for {cell per} [dict get $r midpoints] {
            dict for {ai m} $per {
                lappend f [list "midpoints $n $cell $ai" [expr {![llength [dict get $m fails]]}]]
            }
        }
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
    append o "Libraries in `[dict get $R dir]`. Verdict: [expr {[passes $R] ? "every figure within its bound" : "**some figures miss their bound** (marked FAIL)"}].\n\n"
    append o "## Temperatures\n\n| temperature | library | extrapolation of the models | marked in the library |\n|---|---|---|---|\n"
    foreach r $libs {
        append o "| [tc $r] C | [dict get $r name] | [expr {[dict get $r extrapolated] ? "yes (>= 125 C)" : "no"}] | [expr {[dict get $r marked] ? "yes" : "no"}] [ok [expr {[dict get $r extrapolated] == [dict get $r marked]}]] |\n"
    }
    append o "\nAt and above 125 C the sky130 models are used beyond the temperatures they were fitted for: those libraries extrapolate the models, and say so in their header.\n"

    append o "\n## 1. LVS (Netgen, extracted layout vs kit netlist)\n\n| cell | netlist | result | verdict |\n|---|---|---|---|\n"
    dict for {cell l} [dict get $R lvs] {
        lassign $l mode res pass
        append o "| $cell | $mode | [expr {$res eq "" ? "-" : $res}] | [ok $pass] |\n"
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

    append o "\n## 3. Yosys + ABC maps a clock inverter chain with a buffered output (check -assert)\n\n| library | cells used | verdict |\n|---|---|---|\n"
    foreach r $libs {
        set y [dict get $r yosys]
        set cells {}
        dict for {c n} [dict get $y cells] { lappend cells "$n x $c" }
        append o "| [dict get $r name] | [join $cells {, }] | [ok [dict get $y ok]] |\n"
    }
    append o "\nABC will not map onto a library with fewer than three cell classes; the check adds costly helper cells (buffer, NAND2, NOR2) to a run-time copy, and fails if any of them is used.\n"

    append o "\n## 4. Against the kit's tables (median |LITHE - kit| / kit over every point of cell_rise, cell_fall, rise_transition, fall_transition)\n\n| temperature | cell | arc | netlist | compared at | points | median | worst | bound | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r kit] {
            dict for {ai modes} $per {
                set arc [dict get $r midpoints $cell $ai arc]
                dict for {mode m} $modes {
                    lassign $m med max n bound where pass
                    append o "| [tc $r] C | $cell | $arc | $mode | [expr {$where eq "library" ? "the library's tables" : "LITHE run at the kit's points"}] | $n | [pct $med] | [pct $max] | [pct $bound] | [ok $pass] |\n"
                }
            }
        }
    }
    append o "\nThe kit ships tt tables only at 25 and 100 C; other temperatures have no kit reference.\n"

    lassign [dict get $R entry_bound] eb ef cb why
    append o "\n## 5. Every table entry and pin capacitance against the verifier's own runs at the same indices\n\n"
    append o "The verifier reads each library, builds its own decks at the tables' indices (a PULSE driver giving both input edges in one transient; the characteriser ran one PWL edge per transient) and compares every entry of cell_rise, cell_fall, rise_transition and fall_transition within max([pct $eb], [format %g [expr {$ef * 1000}]] ps), and each input pin's capacitance, rise_capacitance and fall_capacitance (charge drawn over an input edge / VDD, averaged over the grid, the largest over the pin's arcs) within [pct $cb].\n\n"
    append o "Why these bounds: $why\n\n"
    append o "| temperature | cell | arc | quantity | entries | worst error | at (slew ns, load pF) | library / SPICE (ns) | failing entries | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r entries] {
            dict for {ai m} $per {
                foreach q [lsort [dict keys [dict get $m worst]]] {
                    lassign [dict get $m worst $q] share rel err s c got ref
                    set nf [llength [lsearch -all -index 0 [dict get $m fails] $q]]
                    append o "| [tc $r] C | $cell | [dict get $m arc] | $q | [expr {[dict get $m entries] / 4}] | [format %.3f%% [expr {$rel * 100}]] ([format %.3f [expr {$err * 1000}]] ps) | [format %.4g $s], [format %.4g $c] | [format %.5f $got] / [format %.5f $ref] | $nf | [ok [expr {$nf == 0}]] |\n"
                }
            }
        }
    }
    append o "\n| temperature | cell | pin | attribute | library (pF) | SPICE (pF) | error | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    lassign $v pass got ref rel
                    append o "| [tc $r] C | $cell | $pin | $a | [expr {$got eq "" ? "missing" : [format %.6f $got]}] | [format %.6f $ref] | [expr {$rel eq "missing" || $rel eq "" ? "-" : [format %.3f%% [expr {$rel * 100}]]}] | [ok $pass] |\n"
                }
            }
        }
    }

    append o "\n## 6. OpenSTA's interpolation vs direct transistor runs at midpoints the tables never saw\n\n"
    append o "The verifier compares ngspice with what OpenSTA computes from each library at the arithmetic midpoints between adjacent indices. Bound: max(5%, 2 ps); class `delay_slow_input` (cell_rise/cell_fall in the slower half of the input-transition intervals): max([pct [lindex [dict get $R class_bound] 0]], 2 ps).\n\n"
    append o "Why the class bound: [lindex [dict get $R class_bound] 1]\n\n"
    append o "| temperature | cell | arc | quantity | class | points | worst error | at (slew ns, load pF) | STA / SPICE (ns) | bound | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        dict for {cell per} [dict get $r midpoints] {
            dict for {ai m} $per {
                foreach key [lsort [dict keys [dict get $m worst]]] {
                    lassign $key q class
                    lassign [dict get $m worst $key] share rel err s c got ref bound
                    append o "| [tc $r] C | $cell | [dict get $m arc] | $q | $class | [dict get $m points] | [pct $rel] ([format %.2f [expr {$err * 1000}]] ps) | [format %.4g $s], [format %.4g $c] | [format %.5f $got] / [format %.5f $ref] | [pct $bound] | [ok [expr {$share <= 1}]] |\n"
                }
            }
        }
    }

    set p [dict get $R planted]
    append o "\n## 7. Planted faults\n\nCopies of [dict get $p library], each with one fault, checked as in steps 5 and 6 against the same runs. A fault is caught by failures that the library itself does not have, on the planted arc and quantity (or pin); a failure anywhere else is a false report. Faults planted at half the allowed error must raise nothing.\n\n| fault | change | expected | failures on the target | failures elsewhere | verdict |\n|---|---|---|---|---|---|\n"
    foreach f [dict get $p faults] {
        append o "| [dict get $f name] | [dict get $f what] | [dict get $f expect] | [dict get $f caught] | [llength [dict get $f elsewhere]] | [ok [dict get $f ok]] |\n"
    }

    append o "\n## 8. Cache\n\nThis verify made [dict get $R runs] ngspice run(s); [dict get $R hits] deck(s) came from the cache. A rerun of the same script makes none.\n"
    return $o
}
