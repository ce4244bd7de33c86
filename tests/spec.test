# The specification: doc/specification.md (for people) and spec/bounds.tcl
# (for the code) say the same; every bound the code uses is the
# specification's (0.1% either way fails); every value of the test cases'
# constraints (tests/cases/*.sdc and *.spec) and every limit of the
# libraries is the specification's; every part not built has its row in
# tests/unmet.tsv; and the reader refuses a malformed specification with
# numbered errors.  No simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::spec
package require lithe_verify::verify
package require lithe::latchprobe
package require lithe::bisect
package require lithe::limits
package require lithe::cond
package require lithe_verify::libinfo

set dir [test_dir spec]
set cases [file join $::root tests cases]
set S [lithe::spec::read]

# --- doc/specification.md, read as a person writes it --------------------

# The rows of the first table after the heading that starts with title: a
# list of cell lists (header and rule rows left out).
proc doc_table {title} {
    set lines [split [read_text [file join $::root doc specification.md]] \n]
    set in 0
    set rows {}
    set seen 0
    foreach l $lines {
        if {[string match "## *" $l]} {
            if {$in && $seen} break
            set in [string match "## $title*" $l]
            continue
        }
        if {!$in} continue
        if {[string match "|*" $l]} {
            set seen 1
            set cells [lmap c [lrange [split [string map {\\| \x01} $l] |] 1 end-1] { string map {\x01 |} [string trim $c] }]
            if {[lindex $cells 0] in {id pin} || [string match -* [lindex $cells 0]]} continue
            lappend rows $cells
        } elseif {$seen} {
            break
        }
    }
    return $rows
}

# "0.1%" -> 0.001, "0.01 ps" -> 1e-14, "1 pW" -> 1e-12, "0" -> 0: SI.
proc doc_number {text} {
    set text [string trim $text]
    if {[regexp {^([-0-9.eE+]+)%$} $text -> n]} { return [expr {$n / 100.0}] }
    if {[regexp {^([-0-9.eE+]+)\s*(ps|ns|fF|pF|pW|fJ|C)?$} $text -> n u]} {
        return [expr {$n * [dict get {"" 1 ps 1e-12 ns 1e-9 fF 1e-15 pF 1e-12 pW 1e-12 fJ 1e-15 C 1} $u]}]
    }
    return ""
}

test spec-doc-figures {every figure of the specification's table is spec/bounds.tcl's, bound, floor, failing sides and state, and no other} -body {
    set bad {}
    set ids {}
    foreach row [doc_table Figures] {
        lassign $row id what bound floor fails state
        lappend ids $id
        if {![dict exists $S figure $id]} { lappend bad "$id: not in spec/bounds.tcl"; continue }
        set f [dict get $S figure $id]
        if {![close_to [doc_number $bound] [dict get $f bound]]} { lappend bad "$id bound: $bound, spec [dict get $f bound]" }
        if {![close_to [doc_number $floor] [dict get $f floor]]} { lappend bad "$id floor: $floor, spec [dict get $f floor]" }
        if {[lsort [split [string map {", " ,} $fails] ,]] ne [lsort [dict get $f fails]]} { lappend bad "$id fails: $fails, spec [dict get $f fails]" }
        if {$state ne [dict get $f state]} { lappend bad "$id state: $state, spec [dict get $f state]" }
    }
    foreach id [dict keys [dict get $S figure]] { if {$id ni $ids} { lappend bad "$id: not in doc/specification.md" } }
    list [llength $ids] $bad
} -result {15 {}}

test spec-doc-criterion {the latch criterion, the loads' search and the bisection count of the page are spec/bounds.tcl's} -body {
    set t [doc_table "The latch's constraints"]
    set v {}
    foreach row $t { dict set v [lindex $row 0] [lindex [lindex $row 1] 0] }
    list [close_to [dict get $v pushout] [lithe::spec::get criterion latch pushout]] \
        [close_to [dict get $v band] [lithe::spec::get criterion latch band]] \
        [close_to [expr {[dict get $v settle] * 1e-9}] [lithe::spec::get criterion latch settle]] \
        [close_to [expr {[dict get $v settle_load] * 1e-12 / 1e-15}] [lithe::spec::get criterion latch settle_load]] \
        [close_to [dict get $v iterations] [lithe::spec::get criterion bisection iterations]] \
        [close_to [dict get $v load_step] [lithe::spec::get criterion loads step]] \
        [close_to [dict get $v load_refine] [lithe::spec::get criterion loads refine]] \
        [close_to [dict get $v load_climb] [lithe::spec::get criterion loads climb]]
} -result {1 1 1 1 1 1 1 1}

test spec-doc-limits {the limits by count of the page are spec/bounds.tcl's} -body {
    lmap row [doc_table "Limits by count"] {
        lassign $row id text
        close_to [lindex $text 0] [lithe::spec::get limit $id max]
    }
} -result {1 1}

test spec-doc-temperatures {the temperatures of the page are spec/bounds.tcl's: the extrapolation edge, the CI, full and kit sweeps} -body {
    set v {}
    foreach row [doc_table Temperatures] { dict set v [lindex $row 0] [lindex $row 1] }
    set full [lithe::spec::get sweep full]
    list [regexp "at or above [lithe::spec::get limit extrapolation from] C" [dict get $v extrapolation]] \
        [expr {[lmap t [split [string map {" C" ""} [dict get $v ci]] ,] { string trim $t }] eq [lithe::spec::get sweep ci temperatures]}] \
        [regexp "[dict get $full from] to [dict get $full to] C in steps of [dict get $full step] C" [dict get $v full]] \
        [regexp "at ([join [lithe::spec::get sweep kit temperatures] { and }]) C" [dict get $v kit]]
} -result {1 1 1 1}

test spec-doc-library {the libraries' limits of the page are spec/bounds.tcl's: max_transition of every input, max_capacitance of every output} -body {
    set bad {}
    set caps [lithe::spec::get library max_capacitance]
    set rows [doc_table "The libraries' limits"]
    foreach row $rows {
        lassign $row pin v
        if {![dict exists $caps $pin] || ![close_to [doc_number $v] [dict get $caps $pin]]} { lappend bad "$pin $v" }
    }
    set text [read_text [file join $::root doc specification.md]]
    list [llength $rows] [dict size $caps] $bad \
        [regexp "input pin's `max_transition` is [format %g [expr {[lithe::spec::get library max_transition value] / 1e-9}]] ns" $text]
} -result {7 7 {} 1}

test spec-doc-budget {the CI budget of the page is spec/bounds.tcl's, the CI sample named in it, its core-seconds' share and the tree it is of} -body {
    lmap row [doc_table "CI budget"] {
        lassign $row id text
        set b [lithe::spec::get budget $id]
        list $id [regexp "at most [dict get $b minutes] minutes on [dict get $b cores] cores" $text] \
            [expr {[string first [dict get $b sample] $text] >= 0}] [file exists [file join $::root [dict get $b sample]]] \
            [regexp "core-seconds at most [format %g [expr {[dict get $b core_share] * 100}]]% of those at lib/ tree `[dict get $b core_before]`" $text]
    }
} -result {{ci 1 1 1 1}}

test spec-doc-shares {CI's hour's shares of the page are spec/bounds.tcl's, today's the CI budget's minutes, their sum within the hour} -body {
    set text [read_text [file join $::root doc specification.md]]
    set b [lithe::spec::get budget shares]
    set bad {}
    dict for {id m} $b {
        if {![regexp "\n\| $id \| $m: " $text]} { lappend bad $id }
    }
    set sum [tcl::mathop::+ {*}[dict values $b]]
    list $bad [expr {[dict get $b today] == [dict get [lithe::spec::get budget ci] minutes]}] \
        [expr {$sum <= [dict get [lithe::spec::get budget ci] hour]}] [dict size $b]
} -result {{} 1 1 8}

# The list of what is not met states the CI budget's own bounds: the CI
# sample's share of the core-seconds at the tree it is measured against,
# and all of CI's minutes on its cores.
test spec-unmet-ci {tests/unmet.tsv's two CI budget rows carry spec/bounds.tcl's share, tree, minutes and cores} -body {
    set b [lithe::spec::get budget ci]
    set out {}
    foreach line [split [read_text [file join $::root tests unmet.tsv]] \n] {
        if {![string match "[dict get $b unmet]:*" $line]} continue
        lassign [split $line \t] figure bound
        if {[string match "*core-seconds*" $figure]} {
            lappend out share [expr {$bound eq "[dict get $b core_share] of before"}] \
                [expr {[string first "lib/ tree [string range [dict get $b core_before] 0 7]" $figure] >= 0}] \
                [expr {[string first [dict get $b sample] $figure] >= 0}]
        } else {
            lappend out minutes [expr {$bound eq "[dict get $b minutes] min"}] \
                [regexp "within [dict get $b minutes] minutes on [dict get $b cores] cores" $figure]
        }
    }
    set out
} -result {share 1 1 1 minutes 1 1}

test spec-doc-full-budget {the full sweep's budget of the page is spec/bounds.tcl's: the job, its cores, characterisation's and verify's minutes} -body {
    lmap row [doc_table "Full sweep budget"] {
        lassign $row id text
        set b [lithe::spec::get budget $id]
        list $id [regexp "characterize and write_liberty at most [dict get $b characterize_minutes] minutes, verify in full at most [dict get $b verify_minutes] minutes" $text] \
            [regexp "cold, on [dict get $b cores] cores" $text] [expr {[string first "`[dict get $b job]`" $text] >= 0}] \
            [file exists [file join $::root [dict get $b job]]]
    }
} -result {{full 1 1 1 1}}

test spec-doc-audit {the interpolation audit's corners, floors, worst count, the paper's figure and the planted cases of the page are spec/bounds.tcl's} -body {
    set A [lithe::spec::get audit interpolation]
    set r {}
    foreach row [doc_table "Interpolation audit"] {
        lassign $row id text
        switch -- $id {
            corners { lappend r $id [regexp "^[join [dict get $A corners] { and }] C" $text] }
            floor { lappend r $id [expr {[doc_number [lrange [lindex [split $text (] 0] 0 1]] == [dict get $A floor]}] }
            constraint_floor { lappend r $id [expr {[doc_number [lrange [lindex [split $text (] 0] 0 1]] == [dict get $A constraint_floor]}] }
            worst { lappend r $id [regexp "^[dict get $A worst] points on each side" $text] }
            paper {
                lappend r $id [regexp "^at [dict get $A paper_temp] C from [join [dict get $A paper_corners] { and }] C, [format %g [expr {[dict get $A paper_least] * 100}]]% to [format %g [expr {[dict get $A paper_greatest] * 100}]]%" $text]
            }
            planted {
                lappend r $id [regexp "^a library at [dict get $A planted_temp] C .* one entry of it [format %g [expr {[dict get $A planted_bump] * 100}]]% above" $text]
            }
            default { lappend r $id ? }
        }
    }
    set r
} -result {corners 1 error ? floor 1 constraint_floor 1 worst 1 paper 1 planted 1}

test spec-doc-diff-run {diff_run's default tolerance and floors of the page are spec/bounds.tcl's, and the code's} -body {
    set A [lithe::spec::get audit diff_run]
    set r {}
    foreach row [doc_table "Regression watch"] {
        lassign $row id text
        lappend r $id [expr {[doc_number $text] == [dict get $A $id]}]
    }
    lappend r code [expr {$lithe_verify::gates::diff_tolerance == [dict get $A tolerance] && $lithe_verify::gates::diff_floor == [dict get $A floor] && $lithe_verify::gates::diff_cap_floor == [dict get $A cap_floor]}]
} -result {tolerance 1 floor 1 cap_floor 1 code 1}

test spec-doc-signoff {the accuracy gates of the page are spec/bounds.tcl's, each a figure of it, and the verifier's} -body {
    set v {}
    foreach row [doc_table "Sign-off"] { dict set v [lindex $row 0] [lindex $row 1] }
    set page [lmap g [split [dict get $v "accuracy gates"] ,] { string trim $g }]
    set spec [lithe::spec::get signoff leave_out gates]
    list [expr {$page eq $spec}] [lmap g $spec { expr {[dict exists $S figure $g] ? [continue] : $g} }] \
        [expr {$lithe_verify::gates::accuracy_gates eq $spec}]
} -result {1 {} 1}

# --- every bound the code uses ----------------------------------------------

# The built entries with a use list, each variable of it: {section id key var}.
proc uses {} {
    lmap u [lithe::spec::uses $::S] { lrange $u 0 3 }
}

test spec-in-use {every bound, criterion, limit and count the characteriser and the verifier use is the specification's} -body {
    list [expr {[llength [uses]] >= 25}] [lithe::spec::mismatches]
} -result {1 {}}

# A bound moved 0.1% past or inside the specification's value, in the code
# alone: the comparison names it, and only it.
proc moved {var k} {
    set name [lindex $var 0]
    set opts [lrange $var 1 end]
    set old [set $name]
    if {[dict exists $opts key]} {
        dict set $name [dict get $opts key] [expr {[dict get $old [dict get $opts key]] * $k}]
    } else {
        set $name [expr {$old * $k}]
    }
    try {
        return [lithe::spec::mismatches]
    } finally {
        set $name $old
    }
}
test spec-in-use-moved {each bound the code uses, moved 0.1% up or down in the code alone: the comparison fails on that bound alone} -body {
    set bad {}
    set n 0
    foreach u [uses] {
        lassign $u section id key var
        foreach k {1.001 0.999} {
            incr n
            set m [moved $var $k]
            if {[llength $m] != 1 || [lrange [lindex $m 0] 0 3] ne [list $section $id $key $var]} {
                lappend bad "$var x $k: $m"
            }
        }
    }
    list [expr {$n >= 50}] $bad [lithe::spec::mismatches]
} -result {1 {} {}}

# --- the test cases' constraints ---------------------------------------------

# An SDC run in an interpreter whose commands only record their values; a
# command or option not known here is an error, so no value of the SDC
# escapes the comparison.
proc sdc_values {path} {
    set i [interp create -safe]
    $i eval {
        set rec {}
        proc get_ports {p} { return $p }
        proc get_nets {n} { return $n }
        proc get_clocks {c} { return $c }
        proc opts {argl known} {
            set o {}
            set pos {}
            for {set k 0} {$k < [llength $argl]} {incr k} {
                set a [lindex $argl $k]
                if {[string match -* $a] && ![string is double -strict $a]} {
                    if {![dict exists $known $a]} { error "unknown option $a" }
                    if {[dict get $known $a]} { dict set o $a [lindex $argl [incr k]] } else { dict set o $a 1 }
                } else {
                    lappend pos $a
                }
            }
            list $o $pos
        }
        proc create_clock {args} {
            lassign [opts $args {-name 1 -period 1 -waveform 1}] o pos
            dict set ::rec clock [list name [dict get $o -name] port [lindex $pos 0] \
                period [dict get $o -period] waveform [dict get $o -waveform]]
        }
        proc set_propagated_clock {c} { dict set ::rec propagated $c 1 }
        proc set_input_transition {args} {
            lassign [opts $args {-rise 0 -fall 0}] o pos
            lassign $pos v ports
            set edges [lmap e {rise fall} { expr {[dict exists $o -$e] || ![dict size $o] ? $e : [continue]} }]
            foreach p $ports { foreach e $edges { dict set ::rec transition $p $e $v } }
        }
        proc set_input_delay {args} {
            lassign [opts $args {-clock 1}] o pos
            lassign $pos v ports
            set c [expr {[dict exists $o -clock] ? [dict get $o -clock] : ""}]
            foreach p $ports { dict set ::rec input_delay $p [list $c $v] }
        }
        proc set_load {v ports} { foreach p $ports { dict set ::rec load $p $v } }
        proc set_timing_derate {args} {
            lassign [opts $args {-early 0 -late 0 -cell_delay 0 -cell_check 0 -net_delay 0}] o pos
            set el [expr {[dict exists $o -early] ? "early" : "late"}]
            foreach t {cell_delay cell_check net_delay} {
                if {[dict exists $o -$t]} { dict set ::rec derate $t $el [lindex $pos 0] }
            }
        }
    }
    $i eval [read_text $path]
    set r [$i eval { set rec }]
    interp delete $i
    return $r
}

# Every difference between an SDC's recorded values and a case of the
# specification.
proc sdc_diffs {s S} {
    set bad {}
    # a value the SDC does not set reads as "-"
    proc val {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "-"} }
    proc same {what got want} {
        upvar bad bad
        if {[llength $got] != [llength $want]} { lappend bad "$what: $got, spec $want"; return }
        foreach g $got w $want {
            if {[string is double -strict $w] ? !([string is double -strict $g] && $g == $w) : $g ne $w} {
                lappend bad "$what: $got, spec $want"
                return
            }
        }
    }
    set cp [dict get $S clock_port]
    same "clock name" [val $s clock name] [dict get $S clock_name]
    same "clock port" [val $s clock port] $cp
    same period [val $s clock period] [dict get $S period]
    same waveform [val $s clock waveform] [dict get $S waveform]
    same propagated [dict exists $s propagated [dict get $S clock_name]] [dict get $S propagated]
    foreach e {rise fall} {
        same "clock transition $e" [val $s transition $cp $e] [dict get $S clock_transition $e]
    }
    same "ports with a transition" [lsort [dict keys [val $s transition]]] [lsort [concat $cp [dict get $S input_ports]]]
    foreach p [dict get $S input_ports] {
        foreach e {rise fall} { same "transition $p $e" [val $s transition $p $e] [dict get $S input_transition] }
    }
    same "ports with an input delay" [lsort [dict keys [val $s input_delay]]] [lsort [dict get $S input_ports]]
    dict for {p cv} [val $s input_delay] {
        same "input delay $p" $cv [list [dict get $S clock_name] [dict get $S input_delay]]
    }
    same "ports with a load" [dict keys [val $s load]] [list [dict get $S output_port]]
    same load [val $s load [dict get $S output_port]] [dict get $S load]
    same "derated" [lsort [dict keys [val $s derate]]] [lsort [dict keys [dict get $S derate]]]
    dict for {t v} [dict get $S derate] {
        foreach el {early late} { same "derate $t $el" [val $s derate $t $el] $v }
    }
    return $bad
}

# Every difference between a timed path's SDC (no clock: the input port's
# transition and input delay, a load on each net and port, the derates)
# and its path in a case of the specification (the monitor's paths).
proc path_sdc_diffs {s P derate} {
    set bad {}
    proc val {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "-"} }
    proc same {what got want} {
        upvar bad bad
        if {[llength $got] != [llength $want]} { lappend bad "$what: $got, spec $want"; return }
        foreach g $got w $want {
            if {[string is double -strict $w] ? !([string is double -strict $g] && $g == $w) : $g ne $w} {
                lappend bad "$what: $got, spec $want"
                return
            }
        }
    }
    set in [dict get $P input]
    same clock [dict exists $s clock] 0
    same "ports with a transition" [dict keys [val $s transition]] [list $in]
    foreach e {rise fall} { same "transition $in $e" [val $s transition $in $e] [dict get $P input_transition] }
    same "ports with an input delay" [dict keys [val $s input_delay]] [list $in]
    same "input delay $in" [val $s input_delay $in] [list "" [dict get $P input_delay]]
    set want [dict merge [dict get $P wire_load] [dict get $P load]]
    same "nets and ports with a load" [lsort [dict keys [val $s load]]] [lsort [dict keys $want]]
    dict for {n c} $want { same "load $n" [val $s load $n] $c }
    same "derated" [lsort [dict keys [val $s derate]]] [lsort [dict keys $derate]]
    dict for {t v} $derate {
        foreach el {early late} { same "derate $t $el" [val $s derate $t $el] $v }
    }
    return $bad
}

# The case and path whose sdc is file f: {case path}, or {}.
proc path_of_sdc {S f} {
    dict for {name c} [dict get $S case] {
        if {![dict exists $c paths]} continue
        dict for {p P} [dict get $c paths] {
            if {[dict get $P sdc] eq [file tail $f]} { return [list $name $p] }
        }
    }
    return {}
}

test spec-sdc {every value of every tests/cases/*.sdc is its case's in the specification: clock, waveform, transitions, input delays, loads on nets and ports, derates} -body {
    set out {}
    foreach f [lsort [glob -directory $cases *.sdc]] {
        set name [file rootname [file tail $f]]
        if {[dict exists $S case $name]} {
            lappend out $name [sdc_diffs [sdc_values $f] [dict get $S case $name]]
        } elseif {[llength [set cp [path_of_sdc $S $f]]]} {
            lassign $cp c p
            lappend out $name [path_sdc_diffs [sdc_values $f] [dict get $S case $c paths $p] [dict get $S case $c derate]]
        } else {
            lappend out "$name: no case in the specification"
        }
    }
    set out
} -result {clk_path {} iso_path {} latch_path {}}

test spec-sdc-paths-moved {a path's SDC with one net's wiring capacitance, the output load, the input transition or one derate 0.1% off the specification's, a net's load missing, or a clock added, fails on that value alone (the transition on both of the port's edges; the missing load in the list of loads and on its net)} -body {
    set out {}
    set nl \n
    foreach {file from to} [list \
        iso_path.sdc {set_load 0.002 [get_nets n3]} {set_load 0.002002 [get_nets n3]} \
        iso_path.sdc {set_load 0.020} {set_load 0.02002} \
        clk_path.sdc {set_input_transition 0.075} {set_input_transition 0.075075} \
        clk_path.sdc {-late -net_delay 1.0} {-late -net_delay 1.001} \
        clk_path.sdc "set_load 0.002 \[get_nets sb\]$nl" "" \
        clk_path.sdc {set_input_delay 0.0} "create_clock -name c -period 10 -waveform {0 5} \[get_ports clk\]${nl}set_input_delay 0.0"] {
        set text [read_text [file join $cases $file]]
        set moved [string map [list $from $to] $text]
        if {$moved eq $text} { lappend out "$from: not in $file"; continue }
        set p [write_script $::dir $file $moved]
        lassign [path_of_sdc $S $p] c pth
        lappend out [llength [path_sdc_diffs [sdc_values $p] [dict get $S case $c paths $pth] [dict get $S case $c derate]]]
    }
    set out
} -result {1 1 2 1 2 1}

test spec-sdc-moved {an SDC with one value or one derate 0.1% off the specification's, or one derate missing, fails on that value alone} -body {
    set text [read_text [file join $cases latch_path.sdc]]
    set out {}
    foreach {from to} {
        "-period 10.0" "-period 10.01"
        "set_load 0.005" "set_load 0.004995"
        "-late -cell_check 1.0" "-late -cell_check 1.001"
        "-early -net_delay 1.0" "-early -net_delay 0.999"
        "-fall 0.3" "-fall 0.3003"
    } {
        set p [write_script $::dir moved.sdc [string map [list $from $to] $text]]
        lappend out [llength [sdc_diffs [sdc_values $p] [dict get $S case latch_path]]]
    }
    set p [write_script $::dir moved.sdc [regsub -line {^set_timing_derate -late -net_delay.*$} $text ""]]
    lappend out [llength [sdc_diffs [sdc_values $p] [dict get $S case latch_path]]]
} -result {1 1 1 1 1 1}

test spec-case-files {every tests/cases/*.spec states exactly its case in the specification} -body {
    set out {}
    foreach f [lsort [glob -directory $cases *.spec]] {
        set name [file rootname [file tail $f]]
        set d [join [lsearch -all -inline -not -regexp [split [read_text $f] \n] {^\s*#}] \n]
        set want [expr {[dict exists $S case $name] ? [dict get $S case $name] : {}}]
        set diff {}
        foreach k [lsort -unique [concat [dict keys $d] [dict keys $want]]] {
            # the same words, however laid out
            if {![dict exists $d $k] || ![dict exists $want $k]
                || [regsub -all {\s+} [string trim [dict get $d $k]] " "] ne [regsub -all {\s+} [string trim [dict get $want $k]] " "]} { lappend diff $k }
        }
        lappend out $name $diff
    }
    set out
} -result {latch_path {} paths {}}

# --- the libraries' limits -----------------------------------------------------

set sample [file join $cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
test spec-library-limits {the committed sample library's limits are the specification's} -body {
    limit_diffs $sample
} -result {26 {}}

test spec-library-limits-moved {a library with one output's max_capacitance 0.1% above the specification's, or one input's max_transition 0.1% below, fails on that pin alone} -body {
    set text [read_text $sample]
    set out {}
    foreach {from to} {"max_capacitance : 0.7846170000;" "max_capacitance : 0.7854016170;"} {
        lappend out [lindex [limit_diffs [write_script $::dir moved.lib [string map [list $from $to] $text]]] 1]
    }
    # the first input pin's (the header's default_max_transition is not a pin's)
    regexp -indices {\n\s+max_transition : (1\.5000000000);} $text -> k
    set t2 [string replace $text {*}$k 1.4985000000]
    lappend out [llength [lindex [limit_diffs [write_script $::dir moved.lib $t2]] 1]]
} -result {{{sky130_fd_sc_hd__lpflow_clkinvkapwr_4/Y max_capacitance 0.7854016170, spec 0.784617}} 1}

# --- what is not built ------------------------------------------------------------

test spec-unmet {every figure and part the specification has not built has its row in tests/unmet.tsv, and every row there is one the specification names} -body {
    set missing {}
    set want {}
    set named {}
    dict for {section entries} $S {
        dict for {id attrs} $entries {
            if {[dict exists $attrs unmet]} { lappend named [dict get $attrs unmet] }
            if {$section ni {figure part}} continue
            if {[dict get $attrs state] eq "built"} continue
            lappend want [dict get $attrs unmet]
            if {![llength [unmet_row [dict get $attrs unmet]]]} { lappend missing "$section $id" }
        }
    }
    set orphans {}
    foreach line [split [read_text [file join $::root tests unmet.tsv]] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        set fig [lindex [split $line \t] 0]
        set known 0
        foreach w $named { if {[string match "$w*" $fig]} { set known 1 } }
        if {!$known} { lappend orphans $fig }
    }
    list [llength [lsort -unique $want]] $missing $orphans
} -result {11 {} {}}

test spec-unmet-missing {a copy of the list without one part's row fails the check on that part alone} -body {
    set rows [split [read_text [file join $::root tests unmet.tsv]] \n]
    set kept [lsearch -all -inline -not -glob $rows "Slurm engine*"]
    set missing {}
    dict for {id attrs} [dict get $S part] {
        if {[dict get $attrs state] eq "built"} continue
        set w [dict get $attrs unmet]
        if {![llength [lsearch -all -glob $kept "$w*"]]} { lappend missing $id }
    }
    set missing
} -result {slurm}

# --- the reader ------------------------------------------------------------------

proc spec_error {text} {
    set p [write_script $::dir bad_spec.tcl $text]
    array unset lithe::spec::memo
    set rc [catch {lithe::spec::read $p} msg opts]
    return [list $rc [lindex [dict get $opts -errorcode] 1] $msg]
}
test spec-reader-errors {a malformed specification is refused with a numbered error naming the file and line: unreadable, not an entry, given twice, left open, missing} -body {
    set out {}
    array unset lithe::spec::memo
    catch {lithe::spec::read [file join $::dir no_such_spec.tcl]} m opts
    lappend out [lindex [dict get $opts -errorcode] 1]
    foreach t [list "figure a {bound 1}\nfigure a {bound 2}\n" "figure a {bound 1}\n\nexec ls\n" "figure a \{bound 1\n" "figure a {bound}\n"] {
        lassign [spec_error $t] rc code msg
        lappend out $code [regexp {bad_spec\.tcl line \d} $msg]
    }
    array unset lithe::spec::memo
    catch {lithe::spec::get figure no_such_figure} m opts
    lappend out [lindex [dict get $opts -errorcode] 1]
    catch {lithe::spec::get figure entry no_such_key} m opts
    lappend out [lindex [dict get $opts -errorcode] 1]
} -result {0701 0703 1 0702 1 0706 1 0702 1 0704 0705}

cleanupTests
