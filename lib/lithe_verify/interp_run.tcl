# The interpolation audit's run (report_interpolation): the run's
# libraries read and checked to share their tables, every entry of every
# library off the corners against the line through the corners' entries
# and the kit's, the statistics by temperature, class, kind and table, the
# worst points, the figure set beside the paper's, the plots.
package provide lithe_verify::interp_run 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::tool
package require lithe::provenance
package require lithe_verify::manifest
package require lithe_verify::libinfo
package require lithe::kit
package require lithe::liberty
package require lithe::cond
package require lithe_verify::gates
package require lithe_verify::interp
package require lithe_verify::interp_report

namespace eval lithe_verify::interp {
    namespace import ::lithe::cmdargs::lithe_error
    variable plot_script [file join [file dirname [file normalize [info script]]] plots interpolation.py]
}

# The run's libraries, read and sorted by temperature: a list of
# {temp info}.  A library the manifest lists that is not there is 6601.
proc lithe_verify::interp::read_run {dir M} {
    set libs {}
    dict for {file cond} [dict get $M libraries] {
        set path [file join $dir $file]
        if {![file readable $path]} {
            lithe_error 6601 "report_interpolation: the manifest of $dir lists $file, which is not there"
        }
        set info [lithe_verify::libinfo::read $path]
        lappend libs [list [format %g [dict get $info temp]] [dict replace $info cond $cond]]
    }
    return [lsort -real -index 0 $libs]
}

# The library of libs at temperature t, or 6602 naming those there are.
proc lithe_verify::interp::at_temp {libs t dir} {
    foreach l $libs {
        if {abs([lindex $l 0] - $t) <= 1e-9 * max(1.0, abs($t))} { return [lindex $l 1] }
    }
    lithe_error 6602 "report_interpolation: the run in $dir has no library at $t C (it has [join [lmap l $libs { format %g [lindex $l 0] }] {, }] C)"
}

# Tables of a library against the first corner's: the same tables, each on
# the same grid, or 6603 (a table missing or extra) / 6604 (another grid),
# naming the library and the table.
proc lithe_verify::interp::check_same {tabs ref info ref_info} {
    set name [file tail [dict get $info path]]
    set rname [file tail [dict get $ref_info path]]
    foreach {a b an bn} [list $ref $tabs $rname $name $tabs $ref $name $rname] {
        foreach k [dict keys $a] {
            if {![dict exists $b $k]} {
                lassign $k cell arc when q
                lithe_error 6603 "report_interpolation: $an has $cell $arc[expr {$when ne "" ? " when $when" : ""}] $q, which $bn lacks: the audit compares the same tables at every temperature"
            }
        }
    }
    dict for {k r} $ref {
        set o [dict get $tabs $k]
        foreach ix {index_1 index_2} {
            set x [dict get $r $ix]
            set y [dict get $o $ix]
            set same [expr {[llength $x] == [llength $y]}]
            foreach u $x v $y {
                if {$same && abs($u - $v) > 1e-9 * max(abs($u), abs($v))} { set same 0 }
            }
            if {!$same} {
                lassign $k cell arc when q
                lithe_error 6604 "report_interpolation: $cell $arc $q: $ix of $name ($y) is not that of $rname ($x); the audit compares entry by entry, with no table interpolation"
            }
        }
    }
}

# The audit of the run in dir between the corners {t0 t1}, its report and
# plots written into out.  -> dict (as out/results.dict holds it): see
# the end of this procedure.
proc lithe_verify::interp::audit {dir corners out} {
    set worst_count $lithe_verify::gates::interp_worst
    set M [lithe_verify::manifest::read $dir]
    lassign [lsort -real $corners] t0 t1
    set libs [read_run $dir $M]
    set c0 [at_temp $libs $t0 $dir]
    set c1 [at_temp $libs $t1 $dir]
    if {[llength $libs] < 3} {
        lithe_error 6607 "report_interpolation: the run in $dir has libraries at [join [lmap l $libs { lindex $l 0 }] { and }] C alone: no temperature besides the corners to compare"
    }
    set tab0 [tables_of $c0]
    set tab1 [tables_of $c1]
    check_same $tab1 $tab0 $c1 $c0
    # the kit's prediction from its own corner tables
    set kit [kit_side $M $tab0 $t0 $t1]
    file mkdir $out
    set pf [open [file join $out points.tsv] w]
    # a row per point off the corners; at the corners a row per point with
    # the kit's error alone
    puts $pf [join {cell kind class arc when table i j index_1 index_2 temp region predicted_ps direct_ps error kit_error kit_error_index} \t]
    # the errors by what they are grouped by: {temp T}, {class C region},
    # {kind K region}, {arc KEY region}, {kit T}, {kit_index T},
    # {kit_step T} -> errors; bands {KEY T} -> {least greatest}
    set S [dict create]
    set bands [dict create]
    # each side's worst point of every entry (keep_worst), modified in place,
    # the entry named by its table's number and i, j until the end
    array set W {under {} over {} under_interp {} over_interp {}}
    set tid {}
    foreach k [dict keys $tab0] { dict set tid $k [dict size $tid] }
    set npoints 0
    try {
        foreach l $libs {
            lassign $l t info
            set lp [dict get $info path]
            set corner [expr {$lp eq [dict get $c0 path] || $lp eq [dict get $c1 path]}]
            set tabs [expr {$lp eq [dict get $c0 path] ? $tab0 : ($lp eq [dict get $c1 path] ? $tab1 : [tables_of $info])}]
            check_same $tabs $tab0 $info $c0
            set reg [expr {$corner ? "corner" : [region $t $t0 $t1]}]
            dict for {k rec} $tabs {
                set r0 [dict get $tab0 $k rows]
                set r1 [dict get $tab1 $k rows]
                set fl [dict get $rec floor]
                set km [expr {[dict exists $kit maps $k] ? [dict get $kit maps $k] : {}}]
                # what every point of the table shares, looked up once
                lassign [lmap f {cell kind class arc when table timing_type pin related_pin index_1 index_2} {
                    dict get $rec $f }] cell kind class arc when table ttype pin rpin idx1 idx2
                set two [llength $idx2]
                set head [list $cell $kind $class $arc $when $table]
                set kT [list temp $t]
                set kC [list class $class $reg]
                set kK [list kind $kind $reg]
                set kA [list arc $k $reg]
                set b [list $k $t]
                set lead [join $head \t]
                set ti [dict get $tid $k]
                set haskm [dict size $km]
                set lo ""
                set hi ""
                set i 0
                foreach row [dict get $rec rows] {
                    set j 0
                    foreach d $row {
                        # a table of one axis is one row along index_1
                        if {$two} {
                            set x1 [lindex $idx1 $i]
                            set x2 [lindex $idx2 $j]
                        } else {
                            set x1 [lindex $idx1 $j]
                            set x2 ""
                        }
                        set kerr ""
                        set kerr_i ""
                        if {$haskm && [dict exists $km [list $i $j]]} {
                            lassign [dict get $km [list $i $j]] k0 k1 k1i
                            set kerr [rel_error [predict $t $t0 $k0 $t1 $k1] $d $fl]
                            dict lappend S [list kit $t] $kerr
                            if {$k1i ne ""} {
                                set kp_i [predict $t $t0 $k0 $t1 $k1i]
                                set kerr_i [rel_error $kp_i $d $fl]
                                dict lappend S [list kit_index $t] $kerr_i
                                dict lappend S [list kit_step $t] [expr {abs($kerr - $kerr_i)}]
                            }
                        }
                        if {$corner && $kerr ne ""} {
                            # the kit's error at a corner: its difference from LITHE's
                            puts $pf [join [list {*}$head $i $j $x1 $x2 $t $reg \
                                "" [format %.6g [expr {$d * 1e12}]] "" [format %.6g $kerr] \
                                [expr {$kerr_i eq "" ? "" : [format %.6g $kerr_i]}]] \t]
                        }
                        if {!$corner} {
                            set p [predict $t $t0 [lindex $r0 $i $j] $t1 [lindex $r1 $i $j]]
                            set e [rel_error $p $d $fl]
                            incr npoints
                            dict lappend S $kT $e
                            dict lappend S $kC $e
                            dict lappend S $kK $e
                            dict lappend S $kA $e
                            if {$lo eq ""} {
                                set lo $e
                                set hi $e
                            } else {
                                set lo [expr {min($lo, $e)}]
                                set hi [expr {max($hi, $e)}]
                            }
                            # the point, made only where it is an entry's worst
                            # so far (keep_worst's rule)
                            if {$e != 0} {
                                set side [expr {$e < 0 ? "under" : "over"}]
                                set entry "$ti $i $j"
                                set sides [list $side]
                                if {$reg eq "interpolated"} { lappend sides ${side}_interp }
                                set pt ""
                                foreach w $sides {
                                    if {![worse $W($w) $side $entry $e]} continue
                                    if {$pt eq ""} {
                                        set pt [dict create cell $cell kind $kind class $class \
                                            arc $arc when $when table $table \
                                            timing_type $ttype pin $pin related_pin $rpin \
                                            i $i j $j index_1 $x1 index_2 $x2 temp $t region $reg predicted $p direct $d error $e kit_error $kerr]
                                    }
                                    dict set W($w) $entry $pt
                                }
                            }
                            puts $pf "$lead\t$i\t$j\t$x1\t$x2\t$t\t$reg\t[format %.6g\t%.6g\t%.6g [expr {$p * 1e12}] [expr {$d * 1e12}] $e]\t[expr {
                                $kerr eq "" ? "" : [format %.6g $kerr]}]\t[expr {$kerr_i eq "" ? "" : [format %.6g $kerr_i]}]"
                        }
                        incr j
                    }
                    incr i
                }
                # the table's band at t, as the points came
                if {$lo ne ""} {
                    if {[dict exists $bands $b]} {
                        lassign [dict get $bands $b] blo bhi
                        set lo [expr {min($blo, $lo)}]
                        set hi [expr {max($bhi, $hi)}]
                    }
                    dict set bands $b [list $lo $hi]
                }
            }
        }
    } finally {
        close $pf
    }
    set R [dict create dir $dir out $out corners [list $t0 $t1] temps [lmap l $libs { lindex $l 0 }] \
        libraries [lmap l $libs { file tail [dict get [lindex $l 1] path] }] points $npoints \
        floor $lithe_verify::gates::interp_floor constraint_floor $lithe_verify::gates::interp_constraint_floor \
        kit [dict remove $kit maps] provenance [lithe::provenance::record]]
    set tkey [dict keys $tab0]
    foreach side {under over under_interp over_interp} {
        set worst {}
        dict for {n pt} $W($side) {
            lassign $n ti i j
            dict set worst [list {*}[lindex $tkey $ti] $i $j] $pt
        }
        dict set R worst $side [worst_list $worst [expr {[string match under* $side] ? "under" : "over"}] $worst_count]
    }
    dict set R by_class [group_stats $S class]
    dict set R by_kind [group_stats $S kind]
    dict set R by_arc [arc_rows $S $tab0 $tab1 $t0 $t1]
    dict set R by_temp [temp_rows $S $libs $t0 $t1]
    dict set R bands $bands
    dict set R paper [paper_figure $libs $tab0 $S $t0 $t1]
    lithe::work::write_atomic [file join $out results.dict] "$R\n"
    set plots [plot $out $t0 $t1]
    dict set R plots $plots
    lithe::work::write_atomic [file join $out interpolation.md] [markdown $R]
    lithe::work::write_atomic [file join $out results.dict] "$R\n"
    return $R
}

# Statistics of S's group what ({group region} -> errors): dict group ->
# region -> stats.
proc lithe_verify::interp::group_stats {S what} {
    set out {}
    dict for {k vals} $S {
        if {[lindex $k 0] ne $what} continue
        dict set out [lindex $k 1] [lindex $k 2] [stats $vals]
    }
    return $out
}

# A row per table of the first corner's library, in its order: the
# temperature slope of its entries (how many rise, fall and stay between
# the corners) and the error's statistics per region.
proc lithe_verify::interp::arc_rows {S tab0 tab1 t0 t1} {
    variable regions
    set out {}
    dict for {k rec} $tab0 {
        set up 0
        set down 0
        set flat 0
        foreach r0 [dict get $rec rows] r1 [dict get $tab1 $k rows] {
            foreach a $r0 b $r1 {
                if {$b > $a} { incr up } elseif {$b < $a} { incr down } else { incr flat }
            }
        }
        set row [dict create cell [dict get $rec cell] kind [dict get $rec kind] class [dict get $rec class] \
            arc [dict get $rec arc] when [dict get $rec when] table [dict get $rec table] \
            rising $up falling $down flat $flat regions {}]
        foreach reg $regions {
            if {[dict exists $S [list arc $k $reg]]} {
                dict set row regions $reg [stats [dict get $S [list arc $k $reg]]]
            }
        }
        lappend out $row
    }
    return $out
}

# A row per library, by temperature: its region, LITHE's prediction's
# statistics (none at the corners: zero there by construction), the
# kit's prediction's (its tables put on one grid, and index by index) and
# the largest difference between those two.
proc lithe_verify::interp::temp_rows {S libs t0 t1} {
    set out {}
    foreach l $libs {
        set t [lindex $l 0]
        set corner [expr {$t == $t0 || $t == $t1}]
        set row [dict create temp $t region [expr {$corner ? "corner" : [region $t $t0 $t1]}] \
            models_extrapolated [lithe_verify::gates::extrapolated $t]]
        foreach {key name} {temp lithe kit kit kit_index kit_index} {
            dict set row $name [stats [expr {[dict exists $S [list $key $t]] ? [dict get $S [list $key $t]] : {}}]]
        }
        set steps [expr {[dict exists $S [list kit_step $t]] ? [dict get $S [list kit_step $t]] : {}}]
        dict set row kit_step [expr {[llength $steps] ? [tcl::mathfunc::max {*}$steps] : ""}]
        lappend out $row
    }
    return $out
}

# The figure of "Optimizing Temperature Guardbands" (section V(c), Fig. 7):
# the error at paper_temp predicted from paper_corners, as the paper does,
# and from the run's corners; and the kit's tables' from the run's
# corners.  -> dict temp corners present rows {{name corners stats} ...};
# present 0 with what lacks where the run has no library at one of those
# temperatures.
proc lithe_verify::interp::paper_figure {libs tab0 S t0 t1} {
    set P $lithe_verify::gates::interp_paper
    set tp [dict get $P temp]
    set pc [dict get $P corners]
    set out [dict create temp $tp corners $pc paper [list [dict get $P least] [dict get $P greatest]] \
        present 0 rows {} lacks {}]
    set temps [lmap l $libs { lindex $l 0 }]
    set lacks {}
    foreach t [lsort -unique -real [concat $tp $pc $t0 $t1]] {
        if {[lsearch -exact -real $temps $t] < 0} { lappend lacks $t }
    }
    if {[llength $lacks]} {
        dict set out lacks $lacks
        return $out
    }
    dict set out present 1
    set info [dict create]
    foreach l $libs { dict set info [lindex $l 0] [lindex $l 1] }
    set direct [tables_of [dict get $info [lindex [lsearch -exact -real -inline $temps $tp] 0]]]
    foreach pair [list $pc [list $t0 $t1]] name {"LITHE, as the paper" "LITHE, the run's corners"} {
        lassign $pair a b
        set ta [tables_of [dict get $info [lsearch -exact -real -inline $temps $a]]]
        set tb [tables_of [dict get $info [lsearch -exact -real -inline $temps $b]]]
        set errs {}
        dict for {k rec} $direct {
            foreach rd [dict get $rec rows] ra [dict get $ta $k rows] rb [dict get $tb $k rows] {
                foreach d $rd va $ra vb $rb {
                    lappend errs [rel_error [predict $tp $a $va $b $vb] $d [dict get $rec floor]]
                }
            }
        }
        dict lappend out rows [list $name $pair [stats $errs]]
    }
    dict lappend out rows [list "the kit's tables, the run's corners" [list $t0 $t1] \
        [stats [expr {[dict exists $S [list kit $tp]] ? [dict get $S [list kit $tp]] : {}}]]]
    return $out
}

# The plots, drawn by the plot script from points.tsv: -> the PNG files'
# names.  A plotter that cannot run, fails or leaves a plot unwritten is
# an error (6605, 6606).
proc lithe_verify::interp::plot {out t0 t1} {
    variable plot_script
    set names {hist_class.png hist_kind.png bands.png kit.png}
    foreach n $names { file delete -force [file join $out $n] }
    set log [file join $out plot.log]
    # Matplotlib's font cache in the work folder, not in HOME
    set code [lithe::tool::run python3 [list $plot_script [file join $out points.tsv] $out $t0 $t1] $log \
        [list MPLCONFIGDIR [lithe::work::dir run matplotlib]]]
    if {$code != 0} {
        lithe_error 6605 "report_interpolation: the plot script [lithe::provenance::rel $plot_script] exited $code: [string trim [lithe::tool::read_log $log]]"
    }
    foreach n $names {
        if {![file isfile [file join $out $n]] || [file size [file join $out $n]] == 0} {
            lithe_error 6606 "report_interpolation: the plot script exited 0 but wrote no $n in $out; its output: [string trim [lithe::tool::read_log $log]]"
        }
    }
    return $names
}
