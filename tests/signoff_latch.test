# Sign-off of the isolation latch on a library LITHE wrote: Yosys + ABC map
# the design's latch onto inputisolatch_1; OpenSTA's setup and hold times at
# the latch's D are the library's own tables at the slews and edges OpenSTA
# reports, within the specification's max(1%, 1 ps); copies whose tables
# OpenSTA reads shifted just past that bound fail, a shift inside it passes.
# (tests/spec.test holds latch_path.sdc to the specification's values.)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify
package require lithe::hash

set dir [test_dir signoff_latch]
set cases [file join $::root tests cases]
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
# the test case's constraints, as the specification states them
set spec [lithe::spec::get case latch_path]
set bound [list $lithe_verify::gates::latch_bound $lithe_verify::gates::latch_floor]
# the designs the job scripts give verify: $iso_wrapper, $latch_path
source [file join $cases designs.tcl]

# --- library text helpers --------------------------------------------------

# Index of the brace closing the first '{' at or after i.
proc brace_end {text i} {
    set i [string first "\{" $text $i]
    set depth 0
    set n [string length $text]
    for {} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return $i } }
        }
    }
    error "unbalanced braces"
}

# name -> {start end} of every group of a type (cell, lu_table_template)
# directly in a library's text, start at the line's beginning.
proc spans {text type} {
    set out {}
    foreach {m name} [regexp -all -indices -inline "\\n\\s*$type\\s*\\(\\s*\"?(\[^\")\\s\]+)\"?\\s*\\)\\s*\\\{" $text] {
        dict set out [string range $text {*}$name] [list [expr {[lindex $m 0] + 1}] [brace_end $text [lindex $m 0]]]
    }
    return $out
}

proc write_lib {name text} {
    global dir
    set p [file join $dir $name.lib]
    set f [open $p w]
    puts -nonewline $f $text
    close $f
    return $p
}

# A copy of base with the cells of extra that base lacks, and the table
# templates they need that base lacks, so that one library holds the latch
# and the cells around it.  Both are LITHE's; the extra cells are at
# extra's temperature (they only give the designs their other functions and
# the latch's D its slew, which the check reads back from OpenSTA).
proc merged {name base extra} {
    set b [read_text $base]
    set e [read_text $extra]
    set bc [spans $b cell]
    set bt [spans $b lu_table_template]
    set tmpl ""
    dict for {t se} [spans $e lu_table_template] {
        if {![dict exists $bt $t]} { append tmpl [string range $e {*}$se] \n }
    }
    set cells ""
    dict for {c se} [spans $e cell] {
        if {![dict exists $bc $c]} { append cells [string range $e {*}$se] \n }
    }
    set first [lindex [lsort -integer [lmap se [dict values $bc] { lindex $se 0 }]] 0]
    set close [string last "\}" $b]
    write_lib $name "[string range $b 0 [expr {$first - 1}]]$tmpl[string range $b $first [expr {$close - 1}]]$cells\}\n"
}

# A copy of lib with every value of the latch's constraint tables of one
# timing_type changed: v*(1+amount) for "rel", v + sign(amount) *
# max(|amount| |v|, floor) for "past" (past the bound at every point:
# bilinear weights are positive, so the interpolated shift is at least
# max(|amount| |t|, floor) too).
proc shifted {name lib type mode amount {floor 0}} {
    global latch
    set text [read_text $lib]
    lassign [dict get [spans $text cell] $latch] cs ce
    set cell [string range $text $cs $ce]
    set out ""
    set pos 0
    foreach m [regexp -all -indices -inline {\n\s*timing\s*\(\s*\)\s*\{} $cell] {
        set a [lindex $m 0]
        set b [brace_end $cell $a]
        set g [string range $cell $a $b]
        if {![regexp "\\mtiming_type\\s*:\\s*\"?$type\"?\\s*;" $g]} continue
        set ng ""
        set p 0
        foreach v [regexp -all -indices -inline {values\s*\([^)]*\)} $g] {
            lassign $v va vb
            set vals [string range $g $va $vb]
            set nv ""
            set q 0
            foreach n [regexp -all -indices -inline -- {-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $vals] {
                set x [string range $vals {*}$n]
                set y [expr {$mode eq "rel" ? $x * (1 + $amount)
                    : $x + ($amount < 0 ? -1 : 1) * max(abs($amount * $x), $floor)}]
                append nv [string range $vals $q [expr {[lindex $n 0] - 1}]] [format %.10f $y]
                set q [expr {[lindex $n 1] + 1}]
            }
            append nv [string range $vals $q end]
            append ng [string range $g $p [expr {$va - 1}]] $nv
            set p [expr {$vb + 1}]
        }
        append ng [string range $g $p end]
        append out [string range $cell $pos [expr {$a - 1}]] $ng
        set pos [expr {$b + 1}]
    }
    append out [string range $cell $pos end]
    write_lib $name "[string range $text 0 [expr {$cs - 1}]]$out[string range $text [expr {$ce + 1}] end]"
}

# Per check of a latch_path result: {name found ok share<=limit}.
proc verdicts {r {limit 1.0}} {
    lmap {k c} [dict get $r checks] {
        list $k [dict get $c found] [dict get $c ok] [expr {[dict get $c share] ne "" && [dict get $c share] <= $limit}]
    }
}

# --- the library: LITHE's own run of the latch -----------------------------

# tests/cases/latch.tcl defines the latch at 25 C as tests/cases/ci_sample.tcl
# does, so that the two runs' latches at 25 C come from the same decks.
# Where the CI sample's run of this checkout is in the work folder
# (tests/all.tcl runs this file after ci_sample.test), its 25 C library,
# its signed-off library and its verify's results are read, and nothing
# runs again; else latch.tcl characterises the latch here, into out/latch,
# and a verify of its own follows.
set name25 lithe_sky130_fd_sc_hd__tt_025C_1v80
set sample_out [file join $::env(LITHE_WORK) ci_sample out ci_sample]

# Why the CI sample's run in folder d cannot stand for the latch's, or "":
# its results, its 25 C library and signed-off library there, made from
# this checkout's lib/, specification and ci_sample.tcl.
proc sample_run_unfit {d} {
    global name25 cases
    foreach f [list results.dict $name25.lib [file join signoff $name25.lib]] {
        if {![file exists [file join $d $f]]} { return "no [file join $d $f]" }
    }
    if {[catch {dict get [read_text [file join $d results.dict]] results provenance} P]} {
        return "no provenance in [file join $d results.dict]"
    }
    foreach {k now} [list lib_tree [lithe::hash::git_tree [file join $::root lib]] spec_sha256 [lithe::spec::sha256] \
            job_sha256 [lithe::hash::file [file join $cases ci_sample.tcl]]] {
        if {![dict exists $P $k] || [dict get $P $k] ne $now} { return "$d was made from another $k" }
    }
    return ""
}

set why [sample_run_unfit $sample_out]
set rc 0
set out ""
set vrc ""
set vout ""
if {$why eq ""} {
    puts "signoff_latch.test: the CI sample's run of this checkout ($sample_out): its 25 C library, signed-off library and verify results; latch.tcl and a verify do not run here"
    set outdir $sample_out
} else {
    puts "signoff_latch.test: latch.tcl and a verify of its own run here ($why)"
    # latch.tcl characterises the latch at 25 C and writes out/latch; its
    # exit may say that a figure of its own verify is unmet, which is not
    # this file's business: the library must be there.
    lassign [run_lithe $dir [file join $cases latch.tcl]] rc out
    set outdir [file join $dir out latch]
}
set lithelib [file join $outdir $name25.lib]
set signed [file join $outdir signoff $name25.lib]
set sample [file join $cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
set have [file exists $lithelib]
# the verifier's report on it: the CI sample's or latch.tcl's own verify,
# or one run here
if {$have && ![file exists [file join $outdir results.dict]]} {
    lassign [run_lithe $dir [write_script $dir verify_latch.tcl "source [list [file join $cases designs.tcl]]\nverify -dir out/latch -synth_design \$iso_wrapper -latch_path \$latch_path\n"]] vrc vout
}
set withcells ""
if {$have} { set withcells [merged latch_with_iso $lithelib $sample] }

test latch-signoff-0 {LITHE wrote the latch's library at 25 C with the latch and its setup and hold tables} -body {
    if {!$have} { return "no $lithelib; lithe exit $rc: [string range $out end-600 end]" }
    set s [lithe_verify::check::synth::lib_summary [read_text $lithelib]]
    set probs {}
    lassign [lithe_verify::check::latch_path::latch_tables $lithelib $latch probs] din en t
    list [dict get $s latches] $din $en [lsort [dict keys $t]] $probs
} -result [list $latch D SLEEP_B {{hold_falling fall_constraint} {hold_falling rise_constraint} {setup_falling fall_constraint} {setup_falling rise_constraint}} {}]

# --- (a) Yosys + ABC --------------------------------------------------------

test latch-signoff-a1 {Yosys maps iso_wrapper_latch: the latch onto inputisolatch_1 (count >= 1), the rest by ABC, check -assert passes} -body {
    set r [lithe_verify::check::synth::yosys_map $withcells $iso_wrapper]
    set n [expr {[dict exists $r cells $latch] ? [dict get $r cells $latch] : 0}]
    list [dict get $r design] [expr {$n >= 1}] [dict get $r checks latches] \
        [dict get $r checks check_assert] [dict get $r checks foreign] [dict get $r ok] \
        [expr {[dict size [dict get $r cells]] >= 4}]
} -result {iso_wrapper_latch 1 {expected 1 found 1} pass {} 1 1}

test latch-signoff-a2 {the library as LITHE wrote it: the latch mapped onto inputisolatch_1 (count >= 1), check -assert passes} -body {
    set r [lithe_verify::check::synth::yosys_map $lithelib $iso_wrapper]
    set n [expr {[dict exists $r cells $latch] ? [dict get $r cells $latch] : 0}]
    list [expr {$n >= 1}] [dict get $r checks check_assert] [dict get $r ok]
} -result {1 pass 1}

# A library of the isolation functions without a latch is complete as it
# stands: it maps the latch-free boundary, and passes.
test latch-signoff-a3 {a library with the isolation functions and no latch maps the latch-free iso_wrapper, with no latch expected} -body {
    # the sample without its latch cell
    set text [read_text $sample]
    lassign [dict get [spans $text cell] $latch] cs ce
    set r [lithe_verify::check::synth::yosys_map [write_lib nolatch "[string range $text 0 [expr {$cs - 1}]][string range $text [expr {$ce + 1}] end]"] $iso_wrapper]
    list [dict get $r design] [dict get $r checks latches] [dict get $r checks check_assert] [dict get $r ok]
} -result {iso_wrapper {expected 0 found 0} pass 1}

test latch-signoff-a4 {a latch whose enable is inverted is not taken for the active-high latch: the latch-free design} -body {
    set text [read_text $withcells]
    if {![regexp {enable\s*:\s*"?SLEEP_B"?\s*;} $text m]} { return "no enable in $withcells" }
    set p [write_lib latch_inverted [string map [list $m {enable : "!SLEEP_B";}] $text]]
    list [dict get [lithe_verify::check::synth::lib_summary [read_text $p]] latches] [dict get [lithe_verify::check::synth::yosys_map $p $iso_wrapper] design]
} -result {{} iso_wrapper}

# --- (b) OpenSTA through the latch ------------------------------------------

test latch-signoff-b1 {OpenSTA reports setup and hold at the latch's D, D rising and falling, each within 1% or 1 ps of the library's table at OpenSTA's slews} -body {
    set r [lithe_verify::check::latch_path::latch_path $latch_path $withcells]
    list [dict get $r design] [verdicts $r] [dict get $r problems] [dict get $r ok]
} -result {latch_path {{setup_rise 1 1 1} {setup_fall 1 1 1} {hold_rise 1 1 1} {hold_fall 1 1 1}} {} 1}

test latch-signoff-b2 {the checks read the closing (falling) SLEEP_B edge at the spec's falling transition, and D's slew from the launching inputiso1n} -body {
    set r [lithe_verify::check::latch_path::latch_path $latch_path $withcells]
    set fall [dict get $spec clock_transition fall]
    lmap {k c} [dict get $r checks] {
        list $k [dict get $c timing_type] [dict get $c clock_edge] \
            [expr {abs([dict get $c enable_slew] - $fall) <= 1e-6}] \
            [expr {[dict get $c d_slew] > 0 && [dict get $c d_slew] != [dict get $spec input_transition]}]
    }
} -result {{setup_rise setup_falling fall 1 1} {setup_fall setup_falling fall 1 1} {hold_rise hold_falling fall 1 1} {hold_fall hold_falling fall 1 1}}

test latch-signoff-b3 {the library as LITHE wrote it: the checks agree within the bound whatever drives D} -body {
    set r [lithe_verify::check::latch_path::latch_path $latch_path $lithelib]
    list [verdicts $r] [dict get $r ok]
} -result {{{setup_rise 1 1 1} {setup_fall 1 1 1} {hold_rise 1 1 1} {hold_fall 1 1 1}} 1}

test latch-signoff-b4 {verify of the latch run carries the check for its 25 C library, passed; the signed-off library holds the latch} -body {
    if {![file exists [file join $outdir results.dict]]} { return "no results.dict; verify exit $vrc: [string range $vout end-600 end]" }
    set res [read_text [file join $outdir results.dict]]
    set r {}
    foreach l [dict get $res results libs] {
        if {[dict get $l name] eq $name25} { set r $l }
    }
    list [dict exists $r latch] [dict get $r latch ok] \
        [lsearch -exact -inline -index 0 [dict get $res figures] "OpenSTA latch setup/hold $name25"] \
        [expr {[file exists $signed] ? [dict get [lithe_verify::check::synth::lib_summary [read_text $signed]] latches] : "no $signed"}]
} -result [list 1 1 {{OpenSTA latch setup/hold lithe_sky130_fd_sc_hd__tt_025C_1v80} 1} $latch]

# --- (c) just past and inside the bound -------------------------------------

# OpenSTA reads the shifted copy, the tables come from the original.  A
# shift of max(a |v|, a ps) at every entry moves the interpolated time by at
# least max(a |t|, a ps) (bilinear weights are positive): past the bound
# max(1%, 1 ps) for a = 2% and for a = 1.1%, just past it; those fail on
# the shifted checks alone, by at least the share the shift gives (less
# OpenSTA's 6-digit rounding, 5e-7 ns).  Shifts of +0.5% and -0.9% of every
# entry stay inside and pass.
foreach {type kind} {setup_falling setup hold_falling hold} {
    set other [expr {$kind eq "setup" ? "hold" : "setup"}]
    foreach {tag amount floor least} {
        plus2 0.02 0.002 1.99  minus2 -0.02 0.002 1.99
        plus1.1 0.011 0.0011 1.09  minus1.1 -0.011 0.0011 1.09
    } {
        test latch-signoff-c-$kind-$tag "$type tables shifted by [expr {$amount * 100}]% or [expr {$floor * 1000}] ps, whichever is more: its two checks fail by a share >= $least, the $other checks pass" -body {
            set p [shifted ${kind}_$tag $withcells $type past $amount $floor]
            set r [lithe_verify::check::latch_path::latch_path $latch_path $p $withcells]
            set out {}
            dict for {k c} [dict get $r checks] {
                lappend out [list $k [dict get $c ok] [expr {[string match $kind* $k] ? [dict get $c share] >= $least : [dict get $c share] <= 0.01}]]
            }
            list $out [dict get $r ok]
        } -result [list [lmap k {setup_rise setup_fall hold_rise hold_fall} {
            list $k [expr {![string match $kind* $k]}] 1 }] 0]
    }
    foreach {tag amount most} {plus0.5 0.005 0.51 minus0.9 -0.009 0.91} {
        test latch-signoff-c-$kind-$tag "$type tables shifted by [expr {$amount * 100}]%: every check passes, the shifted ones at a share <= $most" -body {
            set p [shifted ${kind}_$tag $withcells $type rel $amount]
            set r [lithe_verify::check::latch_path::latch_path $latch_path $p $withcells]
            list [verdicts $r $most] [dict get $r ok]
        } -result {{{setup_rise 1 1 1} {setup_fall 1 1 1} {hold_rise 1 1 1} {hold_fall 1 1 1}} 1}
    }
}

# --- the interpolation itself -----------------------------------------------

# A bilinear function is reproduced exactly, inside the grid and outside it
# (OpenSTA extrapolates from the outer intervals).
test latch-signoff-interp {bilinear interpolation and extrapolation reproduce f = 1 + 2x - 3y + 4xy within 1e-12} -body {
    set xs {0.01 0.5 1.5}
    set ys {0.02 0.3 1.5}
    set rows [lmap x $xs { lmap y $ys { expr {1 + 2*$x - 3*$y + 4*$x*$y} } }]
    set worst 0.0
    foreach {x y} {0.3 0.03 0.01 0.02 1.5 1.5 0.7 1.0 0.001 0.01 2.0 0.1 0.2 3.0} {
        set got [lithe_verify::table::bilinear $xs $ys $rows $x $y]
        set worst [expr {max($worst, abs($got - (1 + 2*$x - 3*$y + 4*$x*$y)))}]
    }
    expr {$worst <= 1e-12}
} -result 1

cleanupTests
