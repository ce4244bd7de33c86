# Shared by the .test files: paths, running bin/lithe, reading results.
package require tcltest 2.5
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root lib]
package require lithe

# A folder of its own under the test work root.
proc test_dir {name} {
    set d [file join $::env(LITHE_WORK) $name]
    file mkdir $d
    return $d
}

# Run bin/lithe on a script in folder dir; returns {exit output}.
# script "": no argument (the main job).  work: the LITHE_WORK of the run
# (default: the shared one).
proc run_lithe {dir script {work ""}} {
    set cmd [list env]
    if {$work ne ""} { lappend cmd LITHE_WORK=$work }
    lappend cmd tclsh [file join $::root bin lithe]
    if {$script ne ""} { lappend cmd $script }
    in_dir $dir {
        set rc [catch {exec -ignorestderr {*}$cmd 2>@1} out opts]
    }
    return [list [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}] $out]
}

proc in_dir {dir body} {
    set cwd [pwd]
    cd $dir
    try {
        uplevel 1 $body
    } finally {
        cd $cwd
    }
}

# Numbers from a line "characterize: N deck(s), H from cache, R ngspice run(s)".
proc char_counts {out} {
    if {![regexp {characterize: (\d+) deck\(s\), (\d+) from cache, (\d+) ngspice run\(s\)} $out -> d h r]} {
        return {}
    }
    return [list $d $h $r]
}

proc read_text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# A script file in dir from text.
proc write_script {dir name text} {
    set p [file join $dir $name]
    set f [open $p w]
    puts -nonewline $f $text
    close $f
    return $p
}

# The row of tests/unmet.tsv whose figure starts with prefix, as
# {figure bound measured why}, or {}.
proc unmet_row {prefix} {
    foreach line [split [read_text [file join $::root tests unmet.tsv]] \n] {
        if {[string match "$prefix*" $line]} { return [split $line \t] }
    }
    return {}
}

# The first percentage in text, as a fraction ("8.26% (cell_fall ..." -> 0.0826).
proc first_pct {text} {
    if {![regexp {([0-9.]+)%} $text -> p]} { return "" }
    return [expr {$p / 100.0}]
}

# The worst point the tables never saw, over every library and arc of
# verify results R: {share rel}, share the error over the allowed one.
proc unseen_worst {R} {
    set worst {0.0 0.0}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                dict for {key w} [dict get $m worst] {
                    if {[lindex $w 0] > [lindex $worst 0]} { set worst [lrange $w 0 1] }
                }
            }
        }
    }
    return $worst
}

# Checks on verify's planted faults: per fault {name expect ok caught>0
# elsewhere-count}.
proc planted_summary {R} {
    lmap f [dict get $R planted faults] {
        list [dict get $f name] [dict get $f expect] [dict get $f ok] \
            [expr {[dict get $f caught] > 0}] [llength [dict get $f elsewhere]]
    }
}

# Two numbers equal within a relative 1e-9.
proc close_to {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)}
}

# Every limit of a written library against the specification: each input's
# max_transition, each output's max_capacitance, and each output's
# max_transition the largest transition of its own tables.  -> differences.
proc limit_diffs {libpath} {
    package require lithe::spec
    set lib [lithe::liberty::read_file $libpath]
    set caps [lithe::spec::get library max_capacitance]
    set mt [expr {[lithe::spec::get library max_transition value] / 1e-9}]
    set bad {}
    set n 0
    foreach c [lithe::liberty::groups $lib cell] {
        set cell [lindex [dict get $c args] 0]
        foreach p [lithe::liberty::groups $c pin] {
            set pin [lindex [dict get $p args] 0]
            set dir [lithe::liberty::attr $p direction]
            if {$dir eq "input"} {
                incr n
                if {![close_to [lithe::liberty::attr $p max_transition] $mt]} { lappend bad "$cell/$pin max_transition [lithe::liberty::attr $p max_transition]" }
            } elseif {$dir eq "output"} {
                incr n 2
                set want [expr {[dict exists $caps $cell/$pin] ? [dict get $caps $cell/$pin] / 1e-12 : ""}]
                if {![close_to [lithe::liberty::attr $p max_capacitance] $want]} { lappend bad "$cell/$pin max_capacitance [lithe::liberty::attr $p max_capacitance], spec $want" }
                set trs {}
                foreach t [lithe::liberty::groups $p timing] {
                    foreach q {rise_transition fall_transition} {
                        set g [lithe::liberty::group $t $q]
                        if {$g ne {}} { lappend trs {*}[concat {*}[lithe::liberty::table_values $g]] }
                    }
                }
                if {![close_to [lithe::liberty::attr $p max_transition] [tcl::mathfunc::max {*}$trs]]} { lappend bad "$cell/$pin max_transition [lithe::liberty::attr $p max_transition], its tables' largest [tcl::mathfunc::max {*}$trs]" }
            }
        }
    }
    return [list $n $bad]
}


# The numbers of a value of results.dict as a dict path -> number: dicts
# whose keys are words by key, lists of records with a name by name, other
# lists by index.
proc result_numbers {v {path ""}} {
    set out {}
    result_numbers_into $v $path out
    return $out
}
proc result_numbers_into {v path outvar} {
    upvar 1 $outvar out
    if {[string is double -strict $v]} { dict set out $path $v; return }
    if {[catch {llength $v} n] || $n <= 1} return
    set named 1
    foreach e $v {
        if {[catch {expr {[llength $e] % 2 == 0 && [dict exists $e name]}} x] || !$x} { set named 0; break }
    }
    if {$named} {
        foreach e $v { result_numbers_into $e $path/[dict get $e name] out }
        return
    }
    if {$n % 2 == 0 && ![catch {dict size $v} sz] && $sz == $n / 2} {
        set words 1
        foreach k [dict keys $v] {
            if {[string is double -strict $k] || [llength $k] != 1} { set words 0; break }
        }
        if {$words} {
            dict for {k x} $v { result_numbers_into $x $path/$k out }
            return
        }
    }
    set i 0
    foreach e $v { result_numbers_into $e $path/$i out; incr i }
}

# Two results.dict numbers dicts (result_numbers) compared: every number of
# before in after within rel (relative), paths renamed by map (before ->
# after names) and those matching skip left out.  -> {compared missing
# differing extra}: counts, and the first paths of each kind.
proc compare_numbers {before after rel skip map} {
    set n 0
    set missing {}
    set differing {}
    set seen {}
    dict for {p x} $before {
        if {[regexp $skip $p]} continue
        set q [string map $map $p]
        dict set seen $q 1
        if {![dict exists $after $q]} { lappend missing $p; continue }
        set y [dict get $after $q]
        incr n
        if {abs($x - $y) > $rel * max(abs($x), abs($y))} { lappend differing "$p $x $y" }
    }
    set extra {}
    dict for {q y} $after {
        if {![regexp $skip $q] && ![dict exists $seen $q]} { lappend extra $q }
    }
    return [list $n $missing $differing $extra]
}

# --- the signed-off libraries, read from the files --------------------------

# The cells of a Liberty file, read from its text.
proc lib_cells {path} {
    lmap {- c} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{} [read_text $path]] { set c }
}

# The cells whose models miss an accuracy gate in verify's results R (the
# kit figures on the library's own netlist and the interpolation at unseen
# points), each with what it missed: dict cell -> {text ...}.
proc accuracy_misses {R} {
    set out {}
    foreach r [dict get $R libs] {
        set t [format %g [dict get $r temp]]
        if {[dict size [dict get $r kit]]} {
            dict for {cell per} [dict get $r kit arcs] {
                dict for {ai modes} $per {
                    dict for {mode m} $modes {
                        if {[lindex $m 10] eq "gate" && ![lindex $m 5]} { dict lappend out $cell "kit $mode $ai $t C" }
                    }
                }
            }
            dict for {cell per} [dict get $r kit caps] {
                dict for {pin attrs} $per {
                    dict for {a v} $attrs { if {![lindex $v 0]} { dict lappend out $cell "kit $pin $a $t C" } }
                }
            }
        }
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                if {[llength [dict get $m fails]]} { dict lappend out $cell "unseen $ai $t C" }
            }
        }
    }
    return $out
}

# The rows of tests/unmet.tsv (or of text) that leave cells out of a job:
# dict cell -> the measured column's items, for rows "left out of JOB: CELL".
proc unmet_left_out {job {text ""}} {
    if {$text eq ""} { set text [read_text [file join $::root tests unmet.tsv]] }
    set out {}
    foreach line [split $text \n] {
        set f [split $line \t]
        if {![regexp "^left out of [regsub -all {\W} $job {\\&}]: (\\S+)$" [lindex $f 0] -> cell]} continue
        dict set out $cell [lmap x [split [lindex $f 2] ";"] { string trim $x }]
    }
    return $out
}

# The sign-off of a job as its files say it, apart from the verifier's own
# verdict: every signed-off library (outdir/signoff/) holds exactly the
# cells of the library verified less one set of cells left out, the same in
# every library; that set is the cells whose accuracy figures miss in the
# results R; and the rows of tests/unmet.tsv (or unmet_text) for job name
# exactly those cells, each with the measured errors verify gave.  ->
# problems, {} when every one holds.
proc signoff_audit {outdir R job {unmet_text ""}} {
    set problems {}
    set left {}
    set first 1
    foreach lib [lsort [glob -nocomplain -directory $outdir *.lib]] {
        set s [file join $outdir signoff [file tail $lib]]
        if {![file exists $s]} { lappend problems "no signed-off [file tail $lib]"; continue }
        set all [lib_cells $lib]
        set kept [lib_cells $s]
        set gone [lmap c $all { expr {$c in $kept ? [continue] : $c} }]
        foreach c $kept { if {$c ni $all} { lappend problems "signed-off [file tail $lib] holds $c, which the library verified lacks" } }
        if {$first} { set left $gone; set first 0 } elseif {[lsort $gone] ne [lsort $left]} {
            lappend problems "signed-off [file tail $lib] leaves out [join $gone {, }], another library [join $left {, }]"
        }
        if {![llength $kept]} { lappend problems "signed-off [file tail $lib] holds no cell" }
    }
    if {$first} { lappend problems "no library in $outdir" }
    set misses [accuracy_misses $R]
    dict for {cell why} $misses {
        if {$cell ni $left} { lappend problems "a signed-off library holds $cell, whose model misses: [join $why {, }]" }
    }
    foreach cell $left {
        if {![dict exists $misses $cell]} { lappend problems "$cell is left out but misses no accuracy gate" }
    }
    set listed [unmet_left_out $job $unmet_text]
    foreach cell $left {
        if {![dict exists $listed $cell]} { lappend problems "$cell is left out of $job but tests/unmet.tsv does not list it"; continue }
        set want [lsort [dict get $R signoff left_out $cell]]
        if {[lsort [dict get $listed $cell]] ne $want} {
            lappend problems "tests/unmet.tsv lists $cell with [join [dict get $listed $cell] {; }], verify measured [join $want {; }]"
        }
    }
    dict for {cell -} $listed {
        if {$cell ni $left} { lappend problems "tests/unmet.tsv lists $cell as left out of $job, which signs it off" }
    }
    return $problems
}

# A Liberty text without one group: the first group of kind named name
# (cell, pin) inside the range of the group around it, or the whole text;
# the group from the start of its line to its closing brace.
proc drop_group {text kind name {within {}}} {
    lassign [expr {[llength $within] ? $within : [list 0 [string length $text]]}] from to
    set re "\\n\\s*$kind\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{"
    if {![regexp -start $from -indices $re $text m] || [lindex $m 1] > $to} { error "no $kind $name" }
    set depth 0
    for {set i [lindex $m 1]} {$i <= $to} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} break }
        }
    }
    return [list [expr {[lindex $m 0] + 1}] $i]
}

# A copy of the folder from as symbolic links in to: an entry of skip
# (path -> deeper|skip) is a folder copied the same way one level down, or
# left out.
proc link_tree {from to skip} {
    file mkdir $to
    foreach f [glob -nocomplain -tails -directory $from * .*] {
        if {$f in {. ..}} continue
        set p [file join $from $f]
        if {[dict exists $skip $p]} {
            if {[dict get $skip $p] eq "deeper"} { link_tree $p [file join $to $f] $skip }
            continue
        }
        file link -symbolic [file join $to $f] $p
    }
}

# --- the reports of runs made outside CI (long forms) ---------------------

# The "Made from" line: dict lib_tree spec spec_sha256 job job_sha256.
proc made_from {text} {
    set r {}
    if {[regexp {Made from: lib/ tree `([0-9a-f]{40})`[^,]*, specification `([^`]+)` \(sha256 `([0-9a-f]{64})`\), job `([^`]+)` \(sha256 `([0-9a-f]{64})`\)\.} $text -> t s ss j js]} {
        set r [dict create lib_tree $t spec $s spec_sha256 $ss job $j job_sha256 $js]
    }
    return $r
}

# The cells of a markdown table row.
proc cells {line} {
    lmap c [lrange [split $line |] 1 end-1] { string trim $c }
}

# The rows of the tables of the report's section whose title starts with
# title ("## N. title..."), whose header holds column: {column-value row}.  A table is a run of lines starting with "|":
# its header, a rule, then its rows.
proc section_rows {text title column} {
    set out {}
    set in 0
    set table {}
    foreach l [concat [split $text \n] {""}] {
        if {[string match "## *" $l]} { set in [string match "## *. $title*" $l] }
        if {$in && [string match "|*" $l]} {
            lappend table [cells $l]
            continue
        }
        if {[llength $table] > 2} {
            set col [lsearch -exact [lindex $table 0] $column]
            if {$col >= 0} {
                foreach c [lrange $table 2 end] { lappend out [list [lindex $c $col] $c] }
            }
        }
        set table {}
    }
    return $out
}

# "checked / in the tables": every one of them.
proc coverage {rows k} {
    set out {}
    foreach r $rows {
        lassign $r v
        if {![regexp {^(\d+) / (\d+)$} $v -> a b]} { lappend out "unreadable: $v"; continue }
        lappend out [expr {$a == $b && $a > 0}]
    }
    return [list [llength $out] [lsort -unique $out]]
}

# The cells a report leaves out of its signed-off libraries, from its
# section "Signed-off libraries": dict cell -> the reasons it gives.
proc report_left_out {text} {
    set out {}
    set in 0
    foreach l [split $text \n] {
        if {[string match "## *" $l]} { set in [string match "## *. Signed-off libraries" $l]; continue }
        if {$in && [regexp {^- (\S+): (.*)$} $l -> cell why]} {
            dict set out $cell [lmap x [split $why ";"] { string trim $x }]
        }
    }
    return $out
}

# The rows of the first table under the heading "## title..." of a run
# summary (summary.md; below "## after" when given), each a dict header ->
# cell.
proc summary_table {text title {after ""}} {
    set rows {}
    set in 0
    set passed [expr {$after eq ""}]
    set header {}
    foreach l [split $text \n] {
        if {[string match "## *" $l]} {
            if {$in && [llength $header]} break
            if {[string match "## $after*" $l]} { set passed 1 }
            set in [expr {$passed && [string match "## $title*" $l]}]
            continue
        }
        if {!$in} continue
        if {[string match "|*" $l]} {
            set c [cells $l]
            if {![llength $header]} { set header $c; continue }
            if {[regexp {^-+$} [lindex $c 0]]} continue
            set r {}
            foreach h $header v $c { dict set r $h $v }
            lappend rows $r
        } elseif {[llength $header]} {
            break
        }
    }
    return $rows
}

# --- planted libraries -----------------------------------------------------

# A library's text at temperature to from the texts of libraries of one
# run (the same cells and tables, line for line, as the emitter writes
# them: one statement per line, a table's rows one per line), the first's
# at temperature from: its header's temperature and names moved to to, and
# every table value replaced by [{*}fn ctx i j vals], vals the value at
# that place in each text, ctx a dict cell pin related_pin timing_type when
# table.
proc rewrite_tables {texts from to fn} {
    # not through expr, which reads 025 as an octal number
    set tag {t { if {$t < 0} { format n%02d [expr {-$t}] } else { format %03d $t } }}
    set lines [lmap t $texts { split $t \n }]
    set out {}
    set ctx [dict create cell "" pin "" related_pin "" timing_type "" when "" table ""]
    set in 0
    set i 0
    set n 0
    foreach l [lindex $lines 0] {
        if {[regexp {^\s*cell \("([^"]+)"\)} $l -> c]} { dict set ctx cell $c }
        if {[regexp {^\s*pin \("([^"]+)"\)} $l -> c]} { dict set ctx pin $c }
        if {[regexp {^\s*timing \(\) \{} $l]} { dict set ctx when ""; dict set ctx timing_type combinational }
        foreach k {related_pin timing_type when} {
            if {[regexp "^\\s*$k : \"(\[^\"\]*)\";" $l -> v]} { dict set ctx $k $v }
        }
        if {[regexp {^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint) \(} $l -> q]} {
            dict set ctx table $q
        }
        if {[regexp {^\s*values\(} $l]} { set in 1; set i 0 }
        if {$in} {
            # the rows of this line in each text
            set rows [lmap ls $lines { regexp -all -inline {"[^"]*"} [lindex $ls $n] }]
            set new ""
            set rest $l
            set k 0
            while {[regexp -indices {"([^"]*)"} $rest m inner]} {
                append new [string range $rest 0 [lindex $m 0]]
                set cols [lmap r $rows { split [string trim [lindex $r $k] \"] , }]
                set j 0
                set vals {}
                foreach v [lindex $cols 0] {
                    lappend vals [format %.17g [{*}$fn $ctx $i $j [lmap c $cols { string trim [lindex $c $j] }]]]
                    incr j
                }
                append new [join $vals ", "] \"
                set rest [string range $rest [expr {[lindex $m 1] + 1}] end]
                incr i
                incr k
            }
            append new $rest
            set l $new
            if {[string match *)\;* $l]} { set in 0 }
        }
        lappend out $l
        incr n
    }
    set text [join $out \n]
    regsub -all "temperature : [format %.10f $from];" $text "temperature : [format %.10f $to];" text
    return [string map [list tt_[apply $tag $from]C_ tt_[apply $tag $to]C_] $text]
}
