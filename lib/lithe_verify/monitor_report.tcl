# The monitor's report (report_monitor): monitor.md from the result record
# of lithe_verify::monitor::run, growth.tsv and the growth plot beside it,
# and monitor.dict (the record itself).
package provide lithe_verify::monitor_report 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::tool
package require lithe::provenance
package require lithe_verify::monitor

namespace eval lithe_verify::monitor {
    variable plot_script [file join [file dirname [file normalize [info script]]] plots monitor.py]
}

proc lithe_verify::monitor::ps {s} {
    if {$s eq ""} { return "-" }
    return [format %.2f [expr {$s * 1e12}]]
}
proc lithe_verify::monitor::pc {x} { return [expr {$x eq "" ? "-" : [format %+.2f%% [expr {$x * 100}]]}] }
proc lithe_verify::monitor::bnd {R} {
    set b "[format %g [expr {[dict get $R bound] * 100}]]%"
    if {[dict get $R floor] > 0} { append b " or [format %g [expr {[dict get $R floor] * 1e12}]] ps" }
    return $b
}
proc lithe_verify::monitor::tx {t} { return [format %g $t] }

# A temperature as the report shows it: marked where the models are
# extrapolated.
proc lithe_verify::monitor::tmark {R t} {
    return "[tx $t][expr {$t >= [dict get $R extrapolation_from] ? " (models extrapolated)" : ""}]"
}
# the same in running text
proc lithe_verify::monitor::tat {R t} {
    return "[tx $t] C[expr {$t >= [dict get $R extrapolation_from] ? " (models extrapolated)" : ""}]"
}

# The library a path was timed with at t, as said beside its figures.
proc lithe_verify::monitor::lib_note {R p t} {
    set w [dict get $R timed_with $p $t]
    if {[dict get $w signed_off]} { return "signed off" }
    if {[llength [dict get $w missing]]} {
        return "as characterised ([join [lmap c [dict get $w missing] { regsub {^sky130_fd_sc_hd__} $c {} }] {, }] not signed off)"
    }
    return "as characterised (no signed-off library in the run)"
}

proc lithe_verify::monitor::markdown {R} {
    set S [dict get $R S]
    set from [dict get $R from]
    set to [dict get $R to]
    set L {}
    lappend L "# Monitor versus path" ""
    lappend L "A ring oscillator of [dict get $S ring stages] [dict get $S ring cell] stages ([dict get $S ring wire_load] pF of wiring per stage), the monitor a guardband is set from, against the timed paths of `[dict get $R verilog]` ([join [dict keys [dict get $S paths]] { and }]), each at transistor level (every instance on its cell's netlist, side inputs tied, the wiring and loads of `[dict get $R spec]` as capacitors) and in OpenSTA with the run's library at the same temperature. The gate: OpenSTA's path delay within [bnd $R] of the transistor-level delay (path_delay) for every path, input edge and temperature of the run. The growth of each from [tx $from] C to every temperature up to [tx $to] C is reported, not judged." ""
    lappend L [lithe::provenance::line [dict get $R provenance]] ""
    lappend L "Run: `[dict get $R dir]`, libraries at [join [lmap t [dict get $R temps] { tx $t }] {, }] C; transistor-level runs at [join [lmap t [dict get $R sim_temps] { tx $t }] {, }] C. At or above [tx [dict get $R extrapolation_from]] C every figure extrapolates the models." ""
    set npass [llength [lmap i [dict get $R items] { expr {[dict get $i ok] ? 1 : [continue]} }]]
    set n [llength [dict get $R items]]
    lappend L "## OpenSTA against the transistor-level run" ""
    lappend L "Verdict: **[expr {[dict get $R pass] ? "pass" : "FAIL"}]**, $npass of $n path delays within [bnd $R]. Error = (OpenSTA - transistor level) / transistor level. The stage named is the one whose delay (OpenSTA's arrival at its output pin less that at its input, against the two nets' 50% crossings) differs most: the cell a failing path points at (stages are reported, not judged)." ""
    lappend L "| temperature (C) | path | input edge | transistor level (ps) | OpenSTA (ps) | error | library | stage differing most | verdict |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    foreach i [dict get $R items] {
        set p [dict get $i path]
        set t [dict get $i temp]
        set ws [dict get $i worst_stage]
        set wtext [expr {[dict size $ws] ? "[dict get $ws inst] ([regsub {^sky130_fd_sc_hd__} [dict get $ws cell] {}]) [pc [dict get $ws err]]" : "-"}]
        lappend L "| [tmark $R $t] | $p | [dict get $i edge] | [ps [dict get $i spice]] | [ps [dict get $i sta]] | [pc [dict get $i err]] | [lib_note $R $p $t] | $wtext | [expr {[dict get $i ok] ? "pass" : "**FAIL**"}] |"
    }
    lappend L ""
    if {[dict size [dict get $R kit_sta]]} {
        lappend L "The kit's own libraries timed on the same paths, beside (not judged): OpenSTA with the kit's Liberty against LITHE's transistor-level run at that temperature." ""
        lappend L "| temperature (C) | path | input edge | transistor level (ps) | OpenSTA, the kit's library (ps) | error | library |"
        lappend L "|---|---|---|---|---|---|---|"
        dict for {p byt} [dict get $R kit_sta] {
            dict for {t k} $byt {
                foreach edge {rise fall} {
                    set st [expr {[sta_delay [dict get $k $edge]] * [dict get $R time_unit]}]
                    if {[dict exists $R spice $p $t $edge]} {
                        set sp [dict get $R spice $p $t $edge delay]
                        lappend L "| [tx $t] | $p | $edge | [ps $sp] | [ps $st] | [pc [expr {($st - $sp) / $sp}]] | `[dict get $k lib]` |"
                    } else {
                        lappend L "| [tx $t] | $p | $edge | - (no run at [tx $t] C) | [ps $st] | - | `[dict get $k lib]` |"
                    }
                }
            }
        }
        lappend L ""
    }
    lappend L "## The ring" ""
    lappend L "Period: the mean over every node and direction of the time between two crossings of its output threshold once the ring has settled; stage delay: period / [expr {2 * [dict get $S ring stages]}]; rise and fall: the mean over the stages of the time from a stage input's crossing to its output's opposite crossing (a stage's output rising, its pull-up; falling, its pull-down). The stages' rise and fall delays add up to the period within 0.5% in every run." ""
    lappend L "| temperature (C) | period (ps) | stage delay (ps) | rise stage delay (ps) | fall stage delay (ps) | period's growth from [tx $from] C |"
    lappend L "|---|---|---|---|---|---|"
    set g [dict get $R growth]
    foreach t [dict get $R sim_temps] {
        set f [dict get $R ring $t]
        lappend L "| [tmark $R $t] | [ps [dict get $f period]] | [ps [dict get $f stage]] | [ps [dict get $f rise]] | [ps [dict get $f fall]] | [expr {[dict exists $g ring $t] ? [pc [dict get $g ring $t]] : "-"}] |"
    }
    lappend L ""
    lappend L "## Growth from [tx $from] C: the ring against each path" ""
    lappend L "Growth = (value(T) - value([tx $from] C)) / value([tx $from] C): the ring's period, each path's transistor-level delay per input edge, and OpenSTA's from the libraries where the run holds one at [tx $from] C. Ring - path above zero: the ring over-predicts the path's growth, and a guardband set from it is that much too large (wasted); below zero it under-predicts, and the guardband is that much too small (lost). The plot: growth.png." ""
    set head "| temperature (C) | ring |"
    set sep "|---|---|"
    dict for {p P} [dict get $S paths] {
        foreach edge {rise fall} {
            append head " $p $edge | OpenSTA | ring - path |"
            append sep "---|---|---|"
        }
    }
    lappend L $head $sep
    foreach t [dict keys [dict get $g ring]] {
        set row "| [tmark $R $t] | [pc [dict get $g ring $t]] |"
        dict for {p P} [dict get $S paths] {
            foreach edge {rise fall} {
                set st [dict get $g paths $p $edge sta]
                append row " [pc [dict get $g paths $p $edge spice $t]] | [expr {[dict exists $st $t] ? [pc [dict get $st $t]] : "-"}] | [pc [dict get $g paths $p $edge gap $t]] |"
            }
        }
        lappend L $row
    }
    lappend L ""
    lappend L "Where the ring mispredicts most, per path and edge (transistor level):" ""
    lappend L "| path | input edge | largest over-prediction (guardband wasted) | largest under-prediction (guardband lost) |"
    lappend L "|---|---|---|---|"
    dict for {p P} [dict get $S paths] {
        foreach edge {rise fall} {
            lassign [extremes [dict get $g paths $p $edge gap] $from] over under
            lappend L "| $p | $edge | [expr {$over eq "" ? "none" : "[pc [lindex $over 1]] at [tat $R [lindex $over 0]]"}] | [expr {$under eq "" ? "none" : "[pc [lindex $under 1]] at [tat $R [lindex $under 0]]"}] |"
        }
    }
    lappend L ""
    set tl [lindex [dict keys [dict get $g ring]] end]
    lappend L "## Which stages make each path's growth" ""
    lappend L "Each stage's transistor-level delay at [tx $from] C and at [tat $R $tl], its change and its growth; the output edge is the stage's own (an inverting stage turns the path's edge over). The changes add up to the path's." ""
    lappend L "| path | input edge | stage | cell | output edge | delay at [tx $from] C (ps) | at [tx $tl] C (ps) | change (ps) | growth |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    dict for {p P} [dict get $S paths] {
        foreach edge {rise fall} {
            set s0 [dict get $R spice $p $from $edge stages]
            set s1 [dict get $R spice $p $tl $edge stages]
            set dir $edge
            foreach a $s0 b $s1 st [dict get $g paths $p $edge stages] {
                set sense [sense_of $R $p [dict get $a inst]]
                if {$sense eq "negative_unate"} { set dir [expr {$dir eq "rise" ? "fall" : "rise"}] }
                lappend L "| $p | $edge | [dict get $a inst] | [regsub {^sky130_fd_sc_hd__} [dict get $a cell] {}] | $dir | [ps [dict get $a delay]] | [ps [dict get $b delay]] | [format %+.2f [expr {([dict get $b delay] - [dict get $a delay]) * 1e12}]] | [pc [dict get $st growth $tl]] |"
            }
        }
    }
    lappend L ""
    return [join $L \n]
}

# The largest over-prediction (gap above zero) and under-prediction
# (below zero) of a gap series (temp -> ring - path), the reference left
# out: {{temp gap} {temp gap}}, "" for a side with none.
proc lithe_verify::monitor::extremes {gap from} {
    set over ""
    set under ""
    dict for {t v} $gap {
        if {$t == $from} continue
        if {$v > 0 && ($over eq "" || $v > [lindex $over 1])} { set over [list $t $v] }
        if {$v < 0 && ($under eq "" || $v < [lindex $under 1])} { set under [list $t $v] }
    }
    return [list $over $under]
}

# A stage's sense as the path deck found it (the chain of the path).
proc lithe_verify::monitor::sense_of {R p inst} {
    return [dict get $R senses $p $inst]
}

# growth.tsv: temperature, series, growth (fraction); the plot's input.
proc lithe_verify::monitor::growth_tsv {R} {
    set g [dict get $R growth]
    set out [list "temperature\tseries\tgrowth"]
    dict for {t v} [dict get $g ring] { lappend out "$t\tring (transistor level)\t$v" }
    dict for {p P} [dict get $R S paths] {
        foreach edge {rise fall} {
            dict for {t v} [dict get $g paths $p $edge spice] { lappend out "$t\t$p $edge (transistor level)\t$v" }
            dict for {t v} [dict get $g paths $p $edge sta] { lappend out "$t\t$p $edge (OpenSTA)\t$v" }
        }
    }
    return "[join $out \n]\n"
}

# Write monitor.md, monitor.dict, growth.tsv and growth.png into out.
proc lithe_verify::monitor::write {R out} {
    variable plot_script
    file mkdir $out
    lithe::work::write_atomic [file join $out monitor.md] [markdown $R]
    lithe::work::write_atomic [file join $out monitor.dict] "[list pass [dict get $R pass] items [dict get $R items] results $R]\n"
    lithe::work::write_atomic [file join $out growth.tsv] [growth_tsv $R]
    set png [file join $out growth.png]
    file delete -force $png
    set log [file join $out plot.log]
    set code [lithe::tool::run python3 [list $plot_script [file join $out growth.tsv] $png \
        [dict get $R from] [dict get $R extrapolation_from]] $log \
        [list MPLCONFIGDIR [lithe::work::dir run matplotlib]]]
    if {$code != 0} {
        lithe_error 6877 "report_monitor: the plot script [lithe::provenance::rel $plot_script] exited $code: [string trim [lithe::tool::read_log $log]]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        lithe_error 6878 "report_monitor: the plot script exited 0 but wrote no growth.png in $out; its output: [string trim [lithe::tool::read_log $log]]"
    }
    file delete -force $log
    return [file join $out monitor.md]
}
