# diff_run: two run folders compared from their written files alone (each
# run record and its libraries), never from the process that made them.
# What it finds, kept apart:
#   record    what differs between the two run records: the kit, corner,
#             VDD, model files by hash, simulator, options, recipe
#             constants, each cell's netlist and grid, the conditions
#   decks     the decks behind each run's tables: how many, how many came
#             from the cache, how many keys the runs share
#   moved     entries present in both whose value moved beyond tolerance:
#             |B - A| > max(tolerance x |A|, floor) (lithe_verify::gates::moved)
#   one_side  entries only one run holds, where the other's record does
#             not declare them either
#   no_value  entries a run's record declares (its arcs' tables) that its
#             library holds no value for
#   index     tables whose indices differ: reported as such, their
#             points not compared
# Libraries are paired by condition; two runs of different corners by
# VDD and temperature (the corner is a difference of the records).
package provide lithe_verify::diff_run 0.1
package require lithe::cmdargs
package require lithe::record
package require lithe::kit
package require lithe_verify::diff_entries
package require lithe_verify::gates

namespace eval lithe_verify::diff_run {
    namespace import ::lithe::cmdargs::lithe_error
}

# A run folder: its record and, per library file, its condition.  A folder
# that is not there is error 6903, a library its record lists that is not
# there 6904.
proc lithe_verify::diff_run::open_run {dir} {
    if {![file isdirectory $dir]} {
        lithe_error 6903 "diff_run: run folder $dir does not exist"
    }
    set M [lithe::record::read $dir diff_run]
    dict for {file cond} [dict get $M libraries] {
        if {![file readable [file join $dir $file]]} {
            lithe_error 6904 "diff_run: the run record of $dir lists $file, which is not in $dir"
        }
    }
    return $M
}

# What pairs two libraries: the condition, or VDD and temperature when
# the runs' corners differ.
proc lithe_verify::diff_run::pair_key {cond by_corner} {
    set k [list [format %.6g [dict get $cond vdd]] [format %.6g [dict get $cond temp]]]
    if {$by_corner} { set k [linsert $k 0 [dict get $cond corner]] }
    return $k
}

# A run's libraries by what pairs them: key -> {file cond}.  Two libraries
# of one run under one key (one condition; across corners, one VDD and
# temperature) are error 6907 naming both.
proc lithe_verify::diff_run::by_condition {dir M by_corner} {
    set out {}
    dict for {file cond} [dict get $M libraries] {
        set k [pair_key $cond $by_corner]
        if {[dict exists $out $k]} {
            lithe_error 6907 "diff_run: the run record of $dir lists [lindex [dict get $out $k] 0] and $file at one condition ([join $k { }]): which to compare is not known"
        }
        dict set out $k [list $file $cond]
    }
    return $out
}

# The entries a record declares for a library: every point of every table
# of every arc of its cells, as keys (lithe_verify::diff_entries).
proc lithe_verify::diff_run::declared {M} {
    set out {}
    dict for {cell c} [dict get $M cells] {
        if {![dict exists $c arcs]} continue
        foreach a [dict get $c arcs] {
            set wk [lithe_verify::diff_entries::when_key [dict get $a when]]
            dict for {q size} [dict get $a tables] {
                lassign $size rows cols
                for {set i 0} {$i < $rows} {incr i} {
                    for {set j 0} {$j < $cols} {incr j} {
                        dict set out [list $cell [dict get $a pin] [dict get $a related_pin] \
                            [dict get $a timing_type] $wk $q $i $j] 1
                    }
                }
            }
        }
    }
    return $out
}

# One library read, its operating condition checked against its record's:
# a library whose header names another temperature or VDD is error 6905.
proc lithe_verify::diff_run::library {dir file cond} {
    set path [file join $dir $file]
    set L [lithe_verify::diff_entries::read $path]
    foreach q {temp vdd} {
        if {![string is double -strict [dict get $L $q]] || abs([dict get $L $q] - [dict get $cond $q]) > 1e-9} {
            lithe_error 6905 "diff_run: library $path: its operating condition gives $q '[dict get $L $q]', its run record [dict get $cond $q]"
        }
    }
    return $L
}

# Compare run folders a and b.  tol: a fraction of A's value; floor (s)
# and cap_floor (F): the floors of times and capacitances.  -> dict
#   a b tol floor cap_floor
#   record    {{what value_a value_b} ...}
#   decks     {a {decks N hits N} b {decks N hits N} shared N}
#   pairs     {{cond file_a file_b} ...}; only_libs {{side file cond} ...}
#   compared  entries compared in both runs
#   moved     {{cond key a b kind} ...}
#   one_side  {{side cond key value kind} ...}
#   no_value  {{side cond key} ...}
#   index     {{cond tkey index_a index_b} ...}
#   tables    cond -> tkey -> {index_1 index_2 when} of run A
#   largest   the compared entry that changed most, moved or not (larger),
#             {cond key a b kind}; absent where none changed
proc lithe_verify::diff_run::compare {a b tol floor cap_floor} {
    set MA [open_run $a]
    set MB [open_run $b]
    set by_corner [expr {[dict get $MA kit corner] eq [dict get $MB kit corner]}]
    set R [dict create a $a b $b tol $tol floor $floor cap_floor $cap_floor \
        record [record_diffs $MA $MB] decks [decks $MA $MB] pairs {} only_libs {} \
        compared 0 moved {} one_side {} no_value {} index {} tables {}]
    set libsA [by_condition $a $MA $by_corner]
    set libsB [by_condition $b $MB $by_corner]
    dict for {k fc} $libsA {
        if {![dict exists $libsB $k]} { dict lappend R only_libs [list a {*}$fc] }
    }
    dict for {k fc} $libsB {
        if {![dict exists $libsA $k]} { dict lappend R only_libs [list b {*}$fc] }
    }
    set decA [declared $MA]
    set decB [declared $MB]
    set floors [dict create time $floor cap $cap_floor area 0.0]
    foreach k [lsort -dictionary [dict keys $libsA]] {
        if {![dict exists $libsB $k]} continue
        lassign [dict get $libsA $k] fa ca
        lassign [dict get $libsB $k] fb cb
        dict lappend R pairs [list $ca $fa $fb]
        set LA [library $a $fa $ca]
        set LB [library $b $fb $cb]
        set VA [dict get $LA values]
        set VB [dict get $LB values]
        set TA [dict get $LA tables]
        set TB [dict get $LB tables]
        dict set R tables $ca $TA
        # tables whose indices moved: reported, their points not compared
        set reindexed {}
        dict for {tk ia} $TA {
            if {[dict exists $TB $tk] && [lrange [dict get $TB $tk] 0 1] ne [lrange $ia 0 1]} {
                dict set reindexed $tk 1
                dict lappend R index [list $ca $tk [lrange $ia 0 1] [lrange [dict get $TB $tk] 0 1]]
            }
        }
        dict for {key va} $VA {
            if {[dict exists $reindexed [lrange $key 0 5]]} continue
            set kind [lithe_verify::diff_entries::kind $key]
            if {[dict exists $VB $key]} {
                dict incr R compared
                set vb [dict get $VB $key]
                if {$vb != $va} {
                    set m [list $ca $key $va $vb $kind]
                    if {![dict exists $R largest] || [lithe_verify::diff_run::larger $m [dict get $R largest]]} {
                        dict set R largest $m
                    }
                }
                if {[lithe_verify::gates::moved $va $vb $tol [dict get $floors $kind]]} {
                    dict lappend R moved [list $ca $key $va $vb $kind]
                }
            } elseif {[dict exists $decB $key]} {
                dict lappend R no_value [list b $ca $key]
            } else {
                dict lappend R one_side [list a $ca $key $va $kind]
            }
        }
        dict for {key vb} $VB {
            if {[dict exists $VA $key] || [dict exists $reindexed [lrange $key 0 5]]} continue
            if {[dict exists $decA $key]} {
                dict lappend R no_value [list a $ca $key]
            } else {
                dict lappend R one_side [list b $ca $key $vb [lithe_verify::diff_entries::kind $key]]
            }
        }
        # declared on both sides, held by neither
        dict for {key -} $decA {
            if {![dict exists $VA $key] && ![dict exists $VB $key] && [dict exists $decB $key]} {
                dict lappend R no_value [list a $ca $key] [list b $ca $key]
            }
        }
        # declared by one record only and held by neither library
        dict for {key -} $decA {
            if {![dict exists $VA $key] && ![dict exists $VB $key] && ![dict exists $decB $key]} {
                dict lappend R no_value [list a $ca $key]
            }
        }
        dict for {key -} $decB {
            if {![dict exists $VA $key] && ![dict exists $VB $key] && ![dict exists $decA $key]} {
                dict lappend R no_value [list b $ca $key]
            }
        }
    }
    return $R
}

# What differs between two records: {what value_a value_b} in the order
# the record holds its fields.
proc lithe_verify::diff_run::record_diffs {MA MB} {
    set out {}
    foreach k {name corner vdd models models_sha256 header_lib header_sha256} {
        set va [expr {[dict exists $MA kit $k] ? [dict get $MA kit $k] : ""}]
        set vb [expr {[dict exists $MB kit $k] ? [dict get $MB kit $k] : ""}]
        if {$k eq "models"} {
            set va [shown $va]
            set vb [shown $vb]
        }
        if {$va ne $vb} { lappend out [list "kit $k" $va $vb] }
    }
    # model files by path; those whose paths differ paired by file name
    set fa [dict get $MA model_files]
    set fb [dict get $MB model_files]
    set onlyA {}
    dict for {p h} $fa {
        if {[dict exists $fb $p]} {
            if {[dict get $fb $p] ne $h} { lappend out [list "model file $p sha256" $h [dict get $fb $p]] }
        } else {
            dict lappend onlyA [file tail $p] [list $p $h]
        }
    }
    set onlyB {}
    dict for {p h} $fb {
        if {![dict exists $fa $p]} { dict lappend onlyB [file tail $p] [list $p $h] }
    }
    dict for {t ls} $onlyA {
        if {[dict exists $onlyB $t] && [llength $ls] == 1 && [llength [dict get $onlyB $t]] == 1} {
            lassign [lindex $ls 0] pa ha
            lassign [lindex [dict get $onlyB $t] 0] pb hb
            lappend out [list "model file $t" "[shown $pa] sha256 $ha" "[shown $pb] sha256 $hb[expr {$ha eq $hb ? " (the same content)" : ""}]"]
            dict unset onlyB $t
        } else {
            foreach x $ls { lappend out [list "model file [shown [lindex $x 0]]" "sha256 [lindex $x 1]" "(not read)"] }
        }
    }
    dict for {t ls} $onlyB {
        foreach x $ls { lappend out [list "model file [shown [lindex $x 0]]" "(not read)" "sha256 [lindex $x 1]"] }
    }
    foreach k {simulator option_line} {
        if {[dict get $MA $k] ne [dict get $MB $k]} { lappend out [list $k [dict get $MA $k] [dict get $MB $k]] }
    }
    foreach {field label} {options "option" recipe "recipe"} {
        set da [dict get $MA $field]
        set db [dict get $MB $field]
        foreach k [lsort -unique [concat [dict keys $da] [dict keys $db]]] {
            set va [expr {[dict exists $da $k] ? [dict get $da $k] : "(none)"}]
            set vb [expr {[dict exists $db $k] ? [dict get $db $k] : "(none)"}]
            if {$va ne $vb} { lappend out [list "$label $k" $va $vb] }
        }
    }
    set ca [dict get $MA cells]
    set cb [dict get $MB cells]
    foreach c [lsort -unique [concat [dict keys $ca] [dict keys $cb]]] {
        if {![dict exists $ca $c] || ![dict exists $cb $c]} {
            lappend out [list "cell $c" [expr {[dict exists $ca $c] ? "defined" : "(none)"}] [expr {[dict exists $cb $c] ? "defined" : "(none)"}]]
            continue
        }
        foreach k {netlist_mode netlist_sha256 grid} {
            set va [expr {[dict exists $ca $c $k] ? [dict get $ca $c $k] : ""}]
            set vb [expr {[dict exists $cb $c $k] ? [dict get $cb $c $k] : ""}]
            if {$va ne $vb} { lappend out [list "cell $c $k" $va $vb] }
        }
        set aa [lmap x [dict get $ca $c arcs] { dict remove $x tables }]
        set ab [lmap x [dict get $cb $c arcs] { dict remove $x tables }]
        if {$aa ne $ab} { lappend out [list "cell $c arcs" [llength $aa] [llength $ab]] }
    }
    set la [lsort [lmap {f c} [dict get $MA libraries] { lithe_verify::diff_run::cond_text $c }]]
    set lb [lsort [lmap {f c} [dict get $MB libraries] { lithe_verify::diff_run::cond_text $c }]]
    if {$la ne $lb} { lappend out [list conditions [join $la {, }] [join $lb {, }]] }
    return $out
}

proc lithe_verify::diff_run::cond_text {c} {
    return "[dict get $c corner] [format %g [dict get $c vdd]] V [format %g [dict get $c temp]] C"
}

# The decks behind each run's tables: {a {decks N hits N} b {...} shared N}.
proc lithe_verify::diff_run::decks {MA MB} {
    set out {}
    set keys {}
    foreach side {a b} M [list $MA $MB] {
        set n 0
        set hits 0
        set ks {}
        dict for {cell per} [dict get $M decks] {
            dict for {ck procs} $per {
                dict for {p ds} $procs {
                    foreach d $ds {
                        lassign $d id key hit
                        incr n
                        incr hits $hit
                        dict set ks $key 1
                    }
                }
            }
        }
        dict set out $side [dict create decks $n hits $hits]
        dict set keys $side $ks
    }
    set shared 0
    dict for {k -} [dict get $keys b] {
        if {[dict exists $keys a $k]} { incr shared }
    }
    dict set out shared $shared
    dict set out distinct_b [dict size [dict get $keys b]]
    return $out
}

# Whether entry m {cond key a b kind} changed more than entry n: the larger
# relative change (infinite from zero), ties to the larger absolute one.
proc lithe_verify::diff_run::larger {m n} {
    lassign $m - - a1 b1
    lassign $n - - a2 b2
    set d1 [expr {abs($b1 - $a1)}]
    set d2 [expr {abs($b2 - $a2)}]
    set r1 [expr {$a1 == 0 ? Inf : $d1 / abs($a1)}]
    set r2 [expr {$a2 == 0 ? Inf : $d2 / abs($a2)}]
    return [expr {$r1 > $r2 || ($r1 == $r2 && $d1 > $d2)}]
}

# A path as the report names it: under $PDK_ROOT from there, under the
# current folder relative to it, else as the record gives it.
proc lithe_verify::diff_run::shown {p} {
    set p [lithe::kit::shown_path $p]
    if {[string match {$PDK_ROOT*} $p]} { return $p }
    set here [file normalize [pwd]]
    set n [file normalize $p]
    if {[string first $here/ $n] == 0} { return [string range $n [string length $here/] end] }
    return $p
}
