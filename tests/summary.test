# The run summary (summary.md, lithe_verify::summary): per library the
# points checked and in the tables, the worst share of each check (the
# largest for the delay checks and at value + margin, the smallest at value
# - margin, where a constraint entry must fail), the library's figures, and
# the time of each phase.  On records made here, every worst in both
# orders of its inputs; the summary of a real run is checked against its
# full report in ci_sample.test and fullsweep.test.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::summary

# A library's record of a delay check: two arcs of one cell, the worst share
# of each table first in its worst value.
proc delay_record {a b} {
    dict create entries [dict create cellA [dict create \
        0 [dict create entries 4 in_tables 4 worst [dict create cell_rise [list $a 0.01] cell_fall {0.2 0.01}]] \
        1 [dict create entries 3 in_tables 4 worst [dict create cell_rise [list $b 0.02]]]]]
}

test summary-delay-1 {entries checked and in the tables summed over the arcs; the worst share the largest, in both orders} -body {
    list [lithe_verify::summary::delay_cover [delay_record 0.3 0.7] entries entries] \
        [lithe_verify::summary::delay_cover [delay_record 0.7 0.3] entries entries]
} -result {{7 8 0.7} {7 8 0.7}}

test summary-delay-2 {a library the check has no record of: nothing checked, no worst} -body {
    lithe_verify::summary::delay_cover {} unseen points
} -result {0 0 {}}

# A constraint table with two entries and one midpoint; the shares at value
# - margin must exceed 1 (the smallest is the worst), at value + margin stay
# at or below 1 (the largest is the worst).
proc con_record {lo1 hi1 lo2 hi2} {
    set e1 [dict create share_lo $lo1 share_hi $hi1]
    set e2 [dict create share_lo $lo2 share_hi $hi2]
    set u [dict create share_lo 1.5 share_hi 0.5]
    dict create constraints [dict create latch [dict create 0 [dict create entries [list $e1 $e2] in_tables 2 \
        unseen [dict create entries [list $u] in_tables 1]]]]
}

test summary-constraint-1 {the worst at - margin the smallest share, at + margin the largest, in both orders of the entries} -body {
    list [lithe_verify::summary::constraint_cover [con_record 1.3 0.4 1.1 0.9]] \
        [lithe_verify::summary::constraint_cover [con_record 1.1 0.9 1.3 0.4]]
} -result {{2 2 1 1 1.1 0.9} {2 2 1 1 1.1 0.9}}

test summary-constraint-2 {a midpoint worse than every entry on each side is the worst} -body {
    set r [con_record 1.3 0.4 1.1 0.9]
    dict set r constraints latch 0 unseen entries [list [dict create share_lo 1.02 share_hi 0.95]]
    lithe_verify::summary::constraint_cover $r
} -result {2 2 1 1 1.02 0.95}

test summary-share-1 {shares to two decimals; none as a dash} -body {
    list [lithe_verify::summary::share 1.1] [lithe_verify::summary::share 0.456] [lithe_verify::summary::share ""]
} -result {1.10 0.46 -}

# Figures by library: a figure is a library's when its name holds the
# library's name as a word (before a colon too); lib_1 is not lib_10's.
set figs {
    {{coverage lib_1} 1} {{coverage lib_10} 0} {{OpenSTA read lib_1} 1}
    {{signed-off lib_1: OpenSTA reads it} 0} {{entries lib_10 cellA 0} 1} {{planted fault x} 1}
}
test summary-figures-1 {each library's figures passed and all, lib_1 apart from lib_10} -body {
    list [lithe_verify::summary::lib_figures $figs lib_1] [lithe_verify::summary::lib_figures $figs lib_10] \
        [lithe_verify::summary::lib_figures $figs lib]
} -result {{2 3} {1 2} {0 0}}

test summary-figures-2 {a named figure as its verdict; one not in the run is said not judged, never a pass} -body {
    list [lithe_verify::summary::figure $figs "OpenSTA read lib_1"] \
        [lithe_verify::summary::figure $figs "signed-off lib_1: OpenSTA reads it"] \
        [lithe_verify::summary::figure $figs "OpenSTA read lib_2"]
} -result {pass **FAIL** {not judged}}

test summary-phases-1 {a row per phase, and their sum: wall, runs, decks from the cache, core-s} -body {
    set rows [split [string trim [lithe_verify::summary::phase_rows [list \
        {name characterize wall_ms 600000 decks 100 hits 10 runs 90 run_ms 4000000 jobs 8 load {0.5 7.9 8.4}} \
        {name verify wall_ms 300000 decks 50 hits 20 runs 30 run_ms 2000000 jobs 8 load {7.9 {} 8.0}}]]] \n]
    lrange $rows 2 end
} -result {{| characterize | 600.0 s (10.0 min) | 90 | 10 | 4000.0 | 8 | 0.5 / 7.9 / 8.4 |} {| verify | 300.0 s (5.0 min) | 30 | 20 | 2000.0 | 8 | 7.9 / - / 8.0 |} {| all | 900.0 s (15.0 min) | 120 | 30 | 6000.0 | | |}}

cleanupTests
