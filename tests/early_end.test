# A latch probe's run ends once its verdict is known (doc/latch-criterion.md,
# "When a probe's run ends"): a hold probe where the output leaves its band,
# a setup or pulse-width probe whose output has not crossed its delay trip
# point by the latest time its relaxed run allows, any probe where the latch
# has resolved to the value it must end at after its last edge.  The same
# job (tests/cases/early_end.tcl: setup, hold and pulse width on a 2x2 grid
# at one load, 25 C) with every run held to its settled end (a copy of lib/
# with tests/cases/full_runs.patch) must write the same tables within one
# final bracket, the characteriser's resolution, while the runs that ended
# early of every kind simulate less time.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::liberty
package require lithe::spec

set dir [test_dir early_end]
set job [file join $::root tests cases early_end.tcl]
lassign [run_lithe $dir $job] rc out
set full_tool [file join $dir full_tool]
file delete -force $full_tool
file mkdir $full_tool
foreach d {bin lib spec} { file copy [file join $::root $d] [file join $full_tool $d] }
set patch_rc [catch {exec patch -p1 -d $full_tool -i [file join $::root tests cases full_runs.patch] 2>@1} patch_out]
set fdir [file join $dir full]
file mkdir $fdir
set fcmd [list tclsh [file join $full_tool bin lithe] $job]
in_dir $fdir { set frc [catch {exec -ignorestderr {*}$fcmd 2>@1} fout] }
set lib lithe_sky130_fd_sc_hd__tt_025C_1v80.lib
set a [file join $dir out early_end $lib]
set b [file join $fdir out early_end $lib]

# Every constraint table of a library: {timing_type q} -> rows.
proc tables {path} {
    set L [lithe::liberty::read_file $path]
    set out {}
    set c [lithe::liberty::group $L cell sky130_fd_sc_hd__lpflow_inputisolatch_1]
    foreach pin [lithe::liberty::groups $c pin] {
        foreach t [lithe::liberty::groups $pin timing] {
            set tt [lithe::liberty::attr $t timing_type]
            foreach q {rise_constraint fall_constraint} {
                set g [lithe::liberty::group $t $q]
                if {$g ne {}} { dict set out [list $tt $q] [lithe::liberty::table_values $g] }
            }
        }
    }
    return $out
}
# An entry's final bracket (ns): its full bracket over 2^iterations, both
# ramps and 1.3 ns for setup and hold, the opening ramp and 2 ns for a
# pulse width (lib/lithe/procedures/latch_constraint.tcl, min_pulse_width.tcl;
# the header's 20-80% trip points: a ramp is its index over 0.6).
proc final_bracket {tt i j} {
    set s {0.01 1.5}
    set n [expr {pow(2, [lithe::spec::get criterion bisection iterations])}]
    if {$tt eq "min_pulse_width"} { return [expr {([lindex $s $j] / 0.6 + 2.0) / $n}] }
    return [expr {(([lindex $s $i] + [lindex $s $j]) / 0.6 + 1.3) / $n}]
}

# The probes of the job's decks, from the cache by the run record: each
# {kind ended t} with kind setup, hold or mpw, ended how the run ended
# (settled, band, late, resolved) and t the simulated time (s).
proc probes_of {outdir} {
    set text [read_text [file join $outdir manifest.dict]]
    foreach line [split $text \n] { if {[lindex $line 0] eq "decks"} { set decks [lindex $line 1] } }
    set out {}
    dict for {cell per} $decks {
        dict for {cond procs} $per {
            dict for {p ds} $procs {
                foreach d $ds {
                    lassign $d id key
                    set tt [lindex [split $id /] 2]
                    set kinds {setup_falling setup hold_falling hold min_pulse_width mpw}
                    # the latch's state deck holds no probe
                    if {![dict exists $kinds $tt]} continue
                    set kind [dict get $kinds $tt]
                    set e [read_text [file join $::env(LITHE_WORK) cache [string range $key 0 1] $key.out]]
                    set vals [lithe::measure::parse_all [dict get $e output]]
                    foreach m [dict keys $vals] {
                        if {![regexp {^(p\d+_[a-z]+_\d+)_t$} $m -> tag]} continue
                        # no settled level: a hold probe out of its band (its
                        # crossing measured), else resolved; a setup or
                        # pulse-width probe resolved where its delay was
                        # measured (the output crossed in time), else late
                        set ended [expr {[dict exists $vals ${tag}_q] ? "settled" : $kind eq "hold" \
                            ? ([dict exists $vals ${tag}_e] ? "band" : "resolved") : ([dict exists $vals ${tag}_d] ? "resolved" : "late")}]
                        lappend out [list $kind $ended [dict get $vals $m]]
                    }
                }
            }
        }
    }
    return $out
}

test early-end-0 {both runs of the job write their library; the copy of lib/ takes the reference patch} -body {
    list $rc $patch_rc $frc [file exists $a] [file exists $b]
} -result {0 0 0 1 1}

test early-end-1 {every setup, hold and pulse-width entry of the run whose probes end early lies within one final bracket of the run held to the settled end} -body {
    set ta [tables $a]
    set tb [tables $b]
    set n 0
    set bad {}
    dict for {k rows} $ta {
        set i 0
        foreach ra $rows rb [dict get $tb $k] {
            set j 0
            foreach x $ra y $rb {
                incr n
                if {abs($x - $y) > [final_bracket [lindex $k 0] $i $j] * (1 + 1e-6)} { lappend bad [list $k $i $j $x $y] }
                incr j
            }
            incr i
        }
    }
    list $n $bad
} -result {18 {}}

test early-end-2 {the run with early ends ended probes of every kind early for each reason it has: hold out of its band, setup and pulse width late, each resolved; the reference ended none; the early ends simulate under 80% of the reference's time} -body {
    set pa [probes_of [file join $dir out early_end]]
    set pb [probes_of [file join $fdir out early_end]]
    set why {}
    foreach p $pa { dict incr why [lrange $p 0 1] }
    set ta 0.0
    set tb 0.0
    foreach p $pa { set ta [expr {$ta + [lindex $p 2]}] }
    foreach p $pb { set tb [expr {$tb + [lindex $p 2]}] }
    list [lmap k {{hold band} {hold resolved} {setup late} {setup resolved} {mpw late} {mpw resolved}} { expr {[dict exists $why $k] && [dict get $why $k] > 0} }] \
        [lsort -unique [lmap p $pb { lindex $p 1 }]] [expr {$ta < 0.8 * $tb}]
} -result {{1 1 1 1 1 1} settled 1}

# The verdict of a run that ended before its settled level, from what the
# run printed (lithe::proc::latch_constraint::outcome, no simulator): a
# hold probe out of its band fails; one that ended with the latch at its
# held value's rails passes; one that ended with neither is error 4328; a
# setup probe late fails whatever follows; one that ended resolved to its
# new value passes; a run with no end time failed (4201).
package require lithe::proc::latch_constraint
proc fake_run {kind edge lines {ref ""}} {
    set raw [join [lmap {n v} $lines { format "%-20s=  %s" $n $v }] \n]
    set ctx [dict create cell lat cond [lithe::cond::make tt 1.8 25.0]]
    set arc [dict create related_pin G pin D timing_type ${kind}_falling latch [dict create output Q data_in D enable G active 1]]
    set it [dict create ai 0 kind $kind edge $edge i1 0 i2 0 sc 0.01 sd 0.01]
    # the latch's loop nodes and output at each stored value's rails
    set state [dict create where {t d} outputs [dict create d $raw] parsed [dict create d [lithe::measure::parse $raw]] \
        levels [list [dict create 0 {0.0 1.8 0.0} 1 {1.8 0.0 1.8}]]]
    if {[catch {lithe::proc::latch_constraint::outcome $ctx $arc $it t $state $ref} r]} { return [string range $r 0 9] }
    return [lindex $r 0]
}
test early-end-3 {the verdicts of runs that ended early: hold out of its band 0, resolved at its held rails 1, neither 4328; setup late 0, resolved at its new value's 1, neither 4328; a settled run as before; no end time 4201} -body {
    list [fake_run hold rise {t_t 1.2e-9 t_e 4e-10 t_z0 0.9 t_z1 0.9 t_z2 0.5}] \
        [fake_run hold rise {t_t 9e-10 t_z0 0.01 t_z1 1.79 t_z2 0.02}] \
        [fake_run hold rise {t_t 9e-10 t_z0 0.5 t_z1 1.79 t_z2 0.02}] \
        [fake_run hold rise {t_t 1.6e-9 t_q 0.01 t_x 0.05}] \
        [fake_run setup rise {t_t 4e-10} 0.2] \
        [fake_run setup rise {t_t 4e-10 t_d 3.0e-10} 0.2] \
        [fake_run setup rise {t_t 9e-10 t_d 1.5e-10 t_z0 1.79 t_z1 0.01 t_z2 1.795} 0.2] \
        [fake_run setup rise {t_t 9e-10 t_d 1.5e-10 t_z0 1.2 t_z1 0.01 t_z2 1.795} 0.2] \
        [fake_run setup rise {t_t 1.6e-9 t_d 1.5e-10 t_q 1.79} 0.2] \
        [fake_run setup rise {t_d 1.5e-10 t_q 1.79} 0.2]
} -result {0 1 {Error 4328} 1 0 0 1 {Error 4328} 1 {Error 4201}}

cleanupTests
