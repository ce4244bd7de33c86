# The latch's constraints hold at every load on Q up to its max_capacitance
# (doc/latch-criterion.md, "The load on the output"): Liberty's constraint
# tables have no load index, so the verifier runs value + margin at every
# index_2 of the delay tables and at the load the library says rules the
# entry, then in a second round between the load closest to failing and
# its neighbours in the grid (their geometric midpoint), and value - margin
# at that ruling load.  The setup tables at 130 C, where the hot latch's
# setup moves most with the load, on a 2x2 grid:
#  - tests/cases/latch_load.tcl: the rule (every other index_2 and the
#    largest, refined around the ruling load), which passes;
#  - tests/cases/latch_load_three.tcl: the largest over 0.5 fF, 9.0 fF and
#    0.162 pF alone, the rule before the refinement, whose setup group in a
#    copy of the rule's library fails where the value peaks between those
#    loads (D falling, the fastest enable transition among them), at middle
#    loads alone, optimistic, and names entry and load;
#  - one entry of the rule's library given the three loads' value: that
#    entry alone fails, at middle loads alone;
#  - one entry of the rule's library optimistic by its margin, the
#    schedule's measured miss and one final bracket, its ruling load
#    stated as the lightest: that entry alone fails, optimistic, at middle
#    loads; by half its margin, the library passes.
# The entries are judged here; the 2x2 grid is too coarse for its
# midpoints (the bilinear centre of a table that curves like the square
# root of its slews lies above the criterion's edge), which the CI sample
# judges on the main job's 7x7 grid (tests/ci_sample.test).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify
package require lithe_verify::plant
package require lithe_verify::gates
package require lithe_verify::probeloads

set dir [test_dir latch_load]
set cases [file join $::root tests cases]
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set libname lithe_sky130_fd_sc_hd__tt_130C_1v80.lib
# the loads as the verifier's report writes them: the delay grid's ends
set heavy 0.162058
set light 0.0005
foreach job {latch_load latch_load_three} {
    lassign [run_lithe $dir [file join $cases $job.tcl]] rc($job) jobout($job)
}
set rule_lib [file join $dir out latch_load $libname]
set three_lib [file join $dir out latch_load_three $libname]
set have [expr {[file exists $rule_lib] && [file exists $three_lib]}]
set con [dict create pin D related_pin SLEEP_B timing_type setup_falling]

# A copy of the rule's library with text for its setup_falling group, in a
# folder of its own with the same manifest.
proc copy_with {name group} {
    global dir rule_lib latch libname con
    set rt [read_text $rule_lib]
    set text [string replace $rt {*}[lithe_verify::plant::group_range $rt $latch $con] $group]
    set out [file join $dir out $name]
    file mkdir $out
    write_script $out $libname $text
    file copy -force [file join $dir out latch_load manifest.dict] $out
    return $out
}

# The setup_falling group of a library's text.
proc setup_group {path} {
    global latch con
    set t [read_text $path]
    string range $t {*}[lithe_verify::plant::group_range $t $latch $con]
}

# The constraints check alone on the libraries of an out folder: the
# library's record (constraints, keys) and the report's section.
proc check_constraints {outdir} {
    lassign [lithe_verify::verify::setup $outdir] V infos
    set res [lithe_verify::rounds::run $V $infos {constraints} "verify (latch load)"]
    set info [lindex $infos 0]
    set r [dict get $res results [dict get $info path]]
    set lib [dict merge $r [dict create name [dict get $info name] temp [dict get $info temp] path [dict get $info path]]]
    return [list $r [lithe_verify::conreport::markdown [dict create libs [list $lib]] [list $lib]]]
}

# The setup_falling arc's entries of a record, by {q tag}.
proc setup_points {r} {
    dict for {ci m} [dict get $r constraints $::latch] {
        if {[dict get $m timing_type] eq "setup_falling"} {
            set out {}
            foreach e [dict get $m entries] { dict set out [list [dict get $e q] [dict get $e tag]] $e }
            return $out
        }
    }
    return {}
}

# The failure keys of a record on the setup entries.
proc entry_keys {r} {
    lmap k [dict get $r keys] { expr {[string match g* [lindex $k end]] ? $k : [continue]} }
}

# The loads (as %g) at which a point's runs of role gave verdict ok.
proc loads_of {e role ok} {
    set out {}
    foreach d [dict get $e detail] {
        lassign $d r V load pass
        if {$r eq $role && $pass == $ok && [format %g $load] ni $out} { lappend out [format %g $load] }
    }
    return [lsort -real $out]
}

# Whether a load (%g) lies strictly between the lightest and the heaviest.
proc middle {l} { expr {$l > $::light * 1.0001 && $l < $::heavy * 0.9999} }

# Whether the report names a failing entry with its loads as optimistic.
proc named {md e} {
    set s1 [format %g [dict get $e s1]]
    set s2 [format %g [dict get $e s2]]
    regexp "setup_falling [dict get $e q] at \\($s1, $s2\\)\[^\\n\]*optimistic: fails at \[^\\n\]* at load [join [loads_of $e hi 0] {, }] \\(share" $md
}

# What the verifier's loads can miss when the ruling load a library states
# is wrong or absent: the largest value over the grid's loads and the
# second round's lies at most miss (ns) below the largest over Q's load
# range (doc/latch-criterion.md, "What the verifier checks": the scan of
# bench/latch_loads.tcl at 25 and 150 C).
set miss 4.7e-3

# An entry's final bracket (ns), the characteriser's resolution: its full
# bisection bracket (both ramps plus 1.3 ns,
# lib/lithe/procedures/latch_constraint.tcl) over 2^iterations.
proc final_bracket {info e} {
    set ts [dict get $info units time]
    set rc [lithe_verify::latchstim::ramp $info fall [dict get $e s1]]
    set rd [lithe_verify::latchstim::ramp $info [expr {[dict get $e q] eq "rise_constraint" ? "rise" : "fall"}] [dict get $e s2]]
    expr {(($rc + $rd) / $ts + 1.3) / pow(2, [lithe::spec::get criterion bisection iterations])}
}

if {$have} {
    lassign [check_constraints [file join $dir out latch_load]] rule_r rule_md
    lassign [check_constraints [copy_with three_copy [setup_group $three_lib]]] three_r three_md
    set rule_pts [setup_points $rule_r]
    set three_pts [setup_points $three_r]
    set rule_info [lithe_verify::libinfo::read $rule_lib]
    # the verifier's first round: the delay grid's loads
    set L [lithe_verify::latchstim::latch $rule_info $latch Q]
    set grid [lmap l [dict get $L grid] { format %g $l }]
    # What the three loads miss, per entry: the rule's value less theirs,
    # against the margin the verifier applies to theirs (ns).
    set gap {}
    dict for {k e} $three_pts {
        dict set gap $k [list [expr {[dict get $rule_pts $k value] - [dict get $e value]}] [dict get $e margin]]
    }
}

test latch-load-0 {both jobs wrote their library; the rule's setup fall_constraint entries at the fastest enable transition are ruled by a load between 9.0 fF and 0.162 pF, every ruling load within Q's range; the three loads' job names its three alone} -body {
    if {!$have} { return "no library: [string range $jobout(latch_load) end-400 end] [string range $jobout(latch_load_three) end-400 end]" }
    set out {}
    set fast {}
    dict for {k e} $rule_pts {
        set l [lindex [dict get $e ruling] 0]
        if {$l < $light || $l > $heavy} { lappend out "outside: $k $l" }
        if {[lindex $k 0] eq "fall_constraint" && [dict get $e i] == 0} { lappend fast [expr {$l > 0.00900162 && $l < $heavy}] }
    }
    set three {}
    dict for {k e} $three_pts { lappend three [format %g [lindex [dict get $e ruling] 0]] }
    list $out $fast [lsort -unique [lmap l $three { expr {$l in {0.0005 0.00900162 0.162058}} }]]
} -result {{} {1 1} 1}

test latch-load-1 {the rule's library passes: every setup entry fails at value - margin at its ruling load and passes at value + margin at every load of the delay grid and the ruling load, and in the second round between the load closest to failing in the first (the largest share there) and its neighbours in the grid} -body {
    if {!$have} { return "no library" }
    set bad {}
    set off 0
    dict for {k e} $rule_pts {
        set first [lsort -real -unique [concat $grid [format %g [lindex [dict get $e ruling] 0]]]]
        # the first round's run at value + margin with the largest share
        set top -Inf
        set at ""
        foreach d [dict get $e detail] {
            lassign $d role V load pass share
            if {$role eq "hi" && [format %g $load] in $first && $share > $top} { set top $share; set at [format %g $load] }
        }
        lassign [dict get $e closest] c
        set second [lmap l [lithe_verify::probeloads::second [dict get $L grid] $c] { expr {[format %g $l] in $first ? [continue] : [format %g $l]} }]
        set want [lsort -real -unique [concat $first $second]]
        if {$at ni $grid} { incr off }
        if {![dict get $e ok] || [loads_of $e hi 1] ne $want || [llength [loads_of $e hi 0]] || $at ne [format %g $c] || ![llength $second] \
                || [lmap l [dict get $e second] { format %g $l }] ne $second} {
            lappend bad $k [loads_of $e hi 1] $at $c
        }
    }
    list [dict size $rule_pts] [llength $grid] $bad [entry_keys $rule_r] [expr {$off > 0}]
} -result {8 7 {} {} 1}

test latch-load-2 {the copy with the three loads' setup group fails on the fall_constraint entry at the fastest enable and data transitions, optimistic (value + margin fails; key :plus), at middle loads alone, and the report names the entry with those loads} -body {
    if {!$have} { return "no library" }
    set e [dict get $three_pts {fall_constraint g0_0}]
    list [dict get $e ok] [dict get $e pass_lo] [expr {[llength [loads_of $e hi 0]] > 0}] \
        [lsort -unique [lmap l [loads_of $e hi 0] { middle $l }]] [named $three_md $e] \
        [expr {[list constraint $latch SLEEP_B->D setup_fall g0_0:plus] in [entry_keys $three_r]}]
} -result {0 0 1 1 1 1}

# What the verifier can miss: its loads' largest value can lie up to miss
# below the largest over Q's load range (the copy's ruling loads are the
# three loads', wrong where the value peaks between them), the rule's
# passing end up to one final bracket (1.5 ps) above the largest
# threshold, and the verifier's own decks step differently (up to 1.5 ps).
test latch-load-3 {the copy fails, optimistic, at middle loads alone, on every entry whose value lies more than its margin plus the schedule's miss and 3 ps below the rule's, and on none whose value lies within its margin less 1 ps of it} -body {
    if {!$have} { return "no library" }
    set missed {}
    set wrong {}
    set n 0
    dict for {k e} $three_pts {
        lassign [dict get $gap $k] d m
        if {$d > $m + $miss + 3e-3} {
            incr n
            if {[dict get $e ok] || [dict get $e pass_lo] || 0 in [lmap l [loads_of $e hi 0] { middle $l }]} { lappend missed $k }
        }
        if {$d < $m - 1e-3 && ![dict get $e ok]} { lappend wrong $k }
    }
    list [expr {$n >= 2}] $missed $wrong
} -result {1 {} {}}

# One entry among the rest: of the entries not at the fastest enable
# transition, ruled by a middle load, the one whose value the three loads
# miss by the most beyond its margin (by more than the schedule's miss and
# 3 ps beyond it: what the verifier may miss, above), given the three
# loads' value.
test latch-load-4 {one entry of the rule's library given the three loads' value: that entry alone fails, optimistic, at middle loads alone, and the report names it with them} -body {
    if {!$have} { return "no library" }
    set pick ""
    set best -Inf
    dict for {k e} $rule_pts {
        if {[dict get $e i] == 0 || ![middle [format %g [lindex [dict get $e ruling] 0]]]} continue
        lassign [dict get $gap $k] d m
        if {$d - $m > $best} { set best [expr {$d - $m}]; set pick $k }
    }
    if {$best <= $miss + 3e-3} { return "no entry the three loads miss by more than the margin plus [expr {$miss + 3e-3}] ns: $gap" }
    lassign $pick q tag
    lassign [split [string range $tag 1 end] _] i j
    set v [dict get $three_pts $pick value]
    set rt [read_text $rule_lib]
    set text [lithe_verify::plant::edit_table $rt [lithe_verify::plant::group_range $rt $latch $con] $q [list rows [list lset rows $i $j $v]]]
    set group [string range $text {*}[lithe_verify::plant::group_range $text $latch $con]]
    lassign [check_constraints [copy_with one_copy $group]] one_r one_md
    set pts [setup_points $one_r]
    set failing [dict keys [dict filter $pts script {k e} { expr {![dict get $e ok]} }]]
    set e [dict get $pts $pick]
    list [expr {$failing eq [list $pick]}] [dict get $e pass_lo] \
        [lsort -unique [lmap l [loads_of $e hi 0] { middle $l }]] [named $one_md $e] \
        [expr {[entry_keys $one_r] eq [list [list constraint $latch SLEEP_B->D setup_[lindex [split $q _] 0] $tag:plus]]}]
} -result {1 0 1 1 1}

# A copy of the rule's library with one setup entry (q, i, j) at value v
# and, where load is given, its ruling load stated as load: the
# constraints check on it.  -> {record report}
proc planted {name q i j v {load ""}} {
    global rule_lib latch con
    set rt [read_text $rule_lib]
    set text [lithe_verify::plant::edit_table $rt [lithe_verify::plant::group_range $rt $latch $con] $q [list rows [list lset rows $i $j $v]]]
    set group [string range $text {*}[lithe_verify::plant::group_range $text $latch $con]]
    if {$load ne ""} {
        set a lithe_ruling_load_[lindex [split $q _] 0]
        regexp "$a : \"(\[^\"\]*)\"" $group -> rows
        set rows [lmap r [split $rows ";"] { string trim $r }]
        lset rows $i $j $load
        set group [regsub "$a : \"\[^\"\]*\"" $group "$a : \"[join [lmap r $rows { join $r " " }] " ; "]\""]
    }
    check_constraints [copy_with $name $group]
}

# The entry the value peaks furthest from the lightest load for: the
# rule's entry with the heaviest ruling load.
proc peaked {} {
    global rule_pts
    set pick ""
    dict for {k e} $rule_pts {
        if {$pick eq "" || [lindex [dict get $e ruling] 0] > [lindex [dict get $rule_pts $pick ruling] 0]} { set pick $k }
    }
    return $pick
}

# The schedule's bound, planted: an entry whose value peaks at a middle
# load, made optimistic by its margin, the schedule's measured miss and
# one final bracket (the characteriser's resolution), its ruling load
# stated as the lightest, so that only the grid's loads and the second
# round can find where it peaks.
test latch-load-5 {an entry optimistic by its margin, the schedule's miss and one final bracket, its ruling load stated as the lightest: that entry alone fails, optimistic, at middle loads alone (the grid's or the second round's), and the report names it with them} -body {
    if {!$have} { return "no library" }
    set pick [peaked]
    set e [dict get $rule_pts $pick]
    if {![middle [format %g [lindex [dict get $e ruling] 0]]]} { return "no entry ruled by a middle load: $pick" }
    lassign $pick q tag
    lassign [split [string range $tag 1 end] _] i j
    set v [dict get $e value]
    set m [dict get $e margin]
    set br [final_bracket $rule_info $e]
    set nv [expr {$v - $m - $miss - $br}]
    lassign [planted peak_copy $q $i $j [format %.6f $nv] $light] r md
    set pts [setup_points $r]
    set failing [dict keys [dict filter $pts script {k x} { expr {![dict get $x ok]} }]]
    set p [dict get $pts $pick]
    set keys [entry_keys $r]
    list [expr {$failing eq [list $pick]}] [dict get $p pass_hi] [expr {[llength [loads_of $p hi 0]] > 0}] \
        [lsort -unique [lmap l [loads_of $p hi 0] { middle $l }]] [named $md $p] \
        [expr {[list constraint $latch SLEEP_B->D setup_[lindex [split $q _] 0] $tag:plus] in $keys}] \
        [lsort -unique [lmap k $keys { string match "$tag:*" [lindex $k end] }]]
} -result {1 0 1 1 1 1 1}

# Just inside: the same entry optimistic by half its margin passes, with
# the library's ruling load; with the lightest stated instead, its runs at
# value + margin still pass at every load (the second round's included).
test latch-load-6 {the entry optimistic by half its margin: the library passes; its ruling load stated as the lightest, no run at value + margin fails} -body {
    if {!$have} { return "no library" }
    set pick [peaked]
    set e [dict get $rule_pts $pick]
    lassign $pick q tag
    lassign [split [string range $tag 1 end] _] i j
    set nv [expr {[dict get $e value] - $lithe_verify::gates::inside * [dict get $e margin]}]
    lassign [planted inside_copy $q $i $j [format %.6f $nv]] r md
    lassign [planted inside_light_copy $q $i $j [format %.6f $nv] $light] r2 md2
    set p2 [dict get [setup_points $r2] $pick]
    list [entry_keys $r] [lmap x [dict values [setup_points $r]] { dict get $x ok }] \
        [dict get $p2 pass_hi] [llength [loads_of $p2 hi 0]] [lmap k [entry_keys $r2] { expr {[string match *:plus [lindex $k end]] ? $k : [continue]} }]
} -result {{} {1 1 1 1 1 1 1 1} 1 0 {}}

cleanupTests
