# Sign-off checks on Liberty files that LITHE writes: does OpenSTA read it
# without a word, does our own lint find what OpenSTA silently accepts, and
# does Yosys+ABC map a small design onto it.  Independent of the
# characteriser on purpose: these judge the output, not the code that made it.
package provide lithe::signoff 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::liberty
package require lithe::tool
package require lithe::func

namespace eval lithe::signoff {
    namespace import ::lithe::cmdargs::lithe_error
    # Tools run through lithe::tool, with no time limit: runs are bounded
    # by their inputs (the one known hang, abc's with a long TMPDIR, is
    # avoided by giving Yosys a short one).
    variable seq 0
}

# --- running tools ----------------------------------------------------------

# A fresh run folder under run/signoff, named after the library and the check.
proc lithe::signoff::run_dir {kind lib} {
    variable seq
    incr seq
    set name [regsub -all {[^A-Za-z0-9_.-]} [file rootname [file tail $lib]] _]
    set d [lithe::work::dir run signoff [format %s-%s-%d-%d $name $kind [pid] $seq]]
    # OpenSTA hands the -exit script name to include_file unquoted.
    if {[regexp {\s} $d]} {
        lithe_error 6106 "signoff: run folder '$d' has white space; set LITHE_WORK elsewhere"
    }
    return $d
}

proc lithe::signoff::check_lib {lib} {
    if {![file isfile $lib] || ![file readable $lib]} {
        lithe_error 6101 "signoff: cannot read Liberty file $lib"
    }
    return [file normalize $lib]
}

# --- 1. OpenSTA reads the library cleanly -----------------------------------

# -> dict ok exit messages sentinel log
proc lithe::signoff::sta_read {lib} {
    set lib [check_lib $lib]
    set dir [run_dir sta $lib]
    set script [file join $dir read.tcl]
    set log [file join $dir sta.log]
    # The sentinel on the last line proves the script ran to the end: without
    # it an early error or crash could pass as a silent, clean read.
    lithe::work::write_atomic $script \
        "read_liberty [list $lib]\nputs \"LITHE_STA_DONE\"\n"
    set code [lithe::tool::run sta [list -no_init -no_splash -exit $script] $log]
    set text [lithe::tool::read_log $log]
    set messages {}
    set sentinel 0
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)} $line]} { lappend messages $line }
        if {[string trim $line] eq "LITHE_STA_DONE"} { set sentinel 1 }
    }
    set ok [expr {$code == 0 && ![llength $messages] && $sentinel}]
    return [dict create ok $ok exit $code messages $messages sentinel $sentinel log $log]
}

# --- 2. Lint: what OpenSTA accepts silently ---------------------------------

# -> dict problems {..} notes {..}.  Negative cell_rise/cell_fall are notes:
# they are physical at slow input slews with light loads.
proc lithe::signoff::lint {lib} {
    set lib [check_lib $lib]
    set text [lithe::work::read_file $lib]
    lassign [lint_text $text] problems patched
    set notes {}
    # Parse the text with the missing ';' put back, so that one slip does
    # not hide every structural problem behind a parse error.
    try {
        set g {}
        foreach it [lithe::liberty::parse $patched $lib] {
            if {[lindex $it 0] eq "group" && [dict get [lindex $it 1] type] eq "library"} {
                set g [lindex $it 1]
                break
            }
        }
    } trap {LITHE} {msg} {
        lappend problems "cannot parse: $msg"
        return [dict create problems $problems notes $notes]
    }
    if {$g eq ""} {
        lappend problems "no library group"
        return [dict create problems $problems notes $notes]
    }
    lint_library $g problems notes
    return [dict create problems $problems notes $notes]
}

# The reader tolerates a missing ';', so check the raw text: every
# `name : value` line must end in ';' (a trailing comment is allowed).
# Returns {problems text-with-the-missing-semicolons-added}.
proc lithe::signoff::lint_text {text} {
    set out {}
    set n 0
    set in_comment 0
    set lines [split $text \n]
    foreach line $lines {
        set orig $line
        incr n
        # Skip block comments spanning lines; the kit has a few.
        if {$in_comment} {
            if {[string first "*/" $line] < 0} continue
            set line [string range $line [expr {[string first "*/" $line] + 2}] end]
            set in_comment 0
        }
        regsub -all {/\*.*?\*/} $line {} line
        if {[set c [string first "/*" $line]] >= 0} {
            set line [string range $line 0 [expr {$c - 1}]]
            set in_comment 1
        }
        if {![regexp {^\s*[A-Za-z_][\w.]*\s*:[^:]} $line]} continue
        set t [string trimright $line]
        if {[string index $t end] eq "\\"} continue
        if {[string index $t end] ne ";"} {
            lappend out "line $n: attribute without ';': [string trim $line]"
            lset lines [expr {$n - 1}] "$orig ;"
        }
    }
    return [list $out [join $lines \n]]
}

proc lithe::signoff::where {it} {
    return "line [lindex $it 3]"
}

# Names in a Boolean expression such as "(!KAPWR+VGND)".
proc lithe::signoff::expr_names {e} {
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][\w\[\].]*} $e] {
        if {$w ni $out} { lappend out $w }
    }
    return $out
}

proc lithe::signoff::lint_library {g problems_var notes_var} {
    upvar 1 $problems_var P $notes_var N
    set L lithe::liberty

    # Units: LITHE writes ns and pF; anything else is a units bug.
    set tu [$L\::attr $g time_unit]
    if {$tu ne "1ns"} { lappend P "library: time_unit is '$tu', expected 1ns" }
    set cl [$L\::cattr $g capacitive_load_unit]
    if {[llength $cl] != 2 || ![string is double -strict [lindex $cl 0]]
        || [lindex $cl 0] != 1 || [string tolower [lindex $cl 1]] ne "pf"} {
        lappend P "library: capacitive_load_unit is ([join $cl {, }]), expected (1, pf)"
    }

    # voltage_map: present and unique.
    set vmap {}
    foreach it [dict get $g items] {
        if {[lindex $it 0] ne "complex" || [lindex $it 1] ne "voltage_map"} continue
        set name [lindex $it 2 0]
        if {[dict exists $vmap $name]} {
            lappend P "[where $it]: duplicate voltage_map $name"
        }
        dict set vmap $name [lindex $it 2 1]
    }
    if {![dict size $vmap]} { lappend P "library: no voltage_map" }

    # Table templates, for tables that do not spell out their indices.
    set templates {}
    foreach t [concat [$L\::groups $g lu_table_template] [$L\::groups $g power_lut_template]] {
        dict set templates [lindex [dict get $t args] 0] $t
    }

    foreach cell [$L\::groups $g cell] {
        lint_cell $cell $vmap $templates P N
    }
}

proc lithe::signoff::lint_cell {cell vmap templates problems_var notes_var} {
    upvar 1 $problems_var P $notes_var N
    set L lithe::liberty
    set cname [lindex [dict get $cell args] 0]
    set power_types {primary_power backup_power internal_power}
    set ground_types {primary_ground backup_ground internal_ground}

    set pg {}
    foreach p [$L\::groups $cell pg_pin] {
        set pn [lindex [dict get $p args] 0]
        set at "line [dict get $p line]: cell $cname pg_pin $pn"
        dict set pg $pn [$L\::attr $p pg_type]
        set vn [$L\::attr $p voltage_name]
        if {$vn eq ""} {
            lappend P "$at: no voltage_name"
        } elseif {![dict exists $vmap $vn]} {
            lappend P "$at: voltage_name $vn is not in a voltage_map"
        }
    }

    # Signal pins, including those inside bus/bundle groups.
    set pins [$L\::groups $cell pin]
    foreach b [concat [$L\::groups $cell bus] [$L\::groups $cell bundle]] {
        lappend pins {*}[$L\::groups $b pin]
    }
    set dirs {}
    foreach p $pins {
        foreach pn [dict get $p args] { dict set dirs $pn [$L\::attr $p direction] }
    }
    # State variables of ff/latch groups may appear in functions too.
    set internal {}
    foreach kind {ff latch ff_bank latch_bank} {
        foreach s [$L\::groups $cell $kind] {
            lappend internal {*}[lrange [dict get $s args] 0 1]
        }
    }
    foreach s [$L\::groups $cell statetable] {
        lappend internal {*}[split [lindex [dict get $s args] end]]
    }

    foreach p $pins {
        set pn [lindex [dict get $p args] 0]
        set at "line [dict get $p line]: cell $cname pin $pn"
        foreach {a types kind} [list related_power_pin $power_types power \
                                    related_ground_pin $ground_types ground] {
            set r [$L\::attr $p $a]
            if {$r eq ""} {
                lappend P "$at: no $a"
            } elseif {![dict exists $pg $r]} {
                lappend P "$at: $a $r is not a pg_pin of the cell"
            } elseif {[dict get $pg $r] ni $types} {
                lappend P "$at: $a $r has pg_type [dict get $pg $r], not a $kind type"
            }
        }
        # OpenSTA segfaults on an unknown name in function.
        foreach a {function three_state} {
            foreach w [expr_names [$L\::attr $p $a]] {
                if {![dict exists $dirs $w] && $w ni $internal} {
                    lappend P "$at: $a names $w, not a pin of the cell"
                }
            }
        }
        set pdf [$L\::attr $p power_down_function]
        foreach w [expr_names $pdf] {
            if {![dict exists $pg $w]} {
                lappend P "$at: power_down_function names $w, not a pg_pin"
            }
        }
        foreach t [$L\::groups $p timing] {
            lint_timing $t "line [dict get $t line]: cell $cname pin $pn timing" \
                $dirs $templates P N
        }
        foreach t [$L\::groups $p internal_power] {
            lint_tables $t "line [dict get $t line]: cell $cname pin $pn internal_power" \
                $templates P N
        }
    }
}

# Constraint arcs carry no timing_sense in Liberty (the kit omits it there).
proc lithe::signoff::is_constraint {type} {
    return [regexp {^(setup|hold|recovery|removal|skew|non_seq|nochange|min_pulse_width|minimum_period)} $type]
}

proc lithe::signoff::lint_timing {t at dirs templates problems_var notes_var} {
    upvar 1 $problems_var P $notes_var N
    set L lithe::liberty
    set rp [$L\::attr $t related_pin]
    if {$rp eq ""} {
        lappend P "$at: no related_pin"
    }
    foreach r $rp {
        if {![dict exists $dirs $r]} {
            lappend P "$at: related_pin $r is not a pin of the cell"
        } elseif {[dict get $dirs $r] ni {input inout}} {
            lappend P "$at: related_pin $r is not an input (direction [dict get $dirs $r])"
        }
    }
    set type [$L\::attr $t timing_type combinational]
    if {![is_constraint $type] && [$L\::attr $t timing_sense] eq ""} {
        lappend P "$at: no timing_sense"
    }
    lint_tables $t "$at (related_pin $rp)" $templates P N
}

# Every table in group g: shape, increasing indices, positive transitions,
# negative delays as notes.
proc lithe::signoff::lint_tables {g at templates problems_var notes_var} {
    upvar 1 $problems_var P $notes_var N
    set L lithe::liberty
    foreach tg [$L\::groups $g] {
        if {![$L\::has_attr $tg values]} continue
        set kind [dict get $tg type]
        set tat "line [dict get $tg line]: [regsub {^line \d+: } $at {}] $kind"
        set tname [lindex [dict get $tg args] 0]
        set tmpl {}
        if {[dict exists $templates $tname]} { set tmpl [dict get $templates $tname] }
        set dims {}
        foreach ix {index_1 index_2 index_3} {
            set v [$L\::cattr $tg $ix]
            # ABC asserts when a table's index length differs from its template's.
            if {[llength $v] && $tmpl ne ""} {
                set tn [llength [$L\::numbers [$L\::cattr $tmpl $ix]]]
                set n [llength [$L\::numbers $v]]
                if {$tn != $n} {
                    lappend P "$tat: $ix has $n points, template $tname has $tn"
                }
            }
            if {![llength $v] && $tmpl ne ""} { set v [$L\::cattr $tmpl $ix] }
            if {![llength $v]} break
            set nums [$L\::numbers $v]
            lappend dims [llength $nums]
            set prev ""
            foreach x $nums {
                if {![string is double -strict $x]} {
                    lappend P "$tat: $ix has non-number '$x'"
                    break
                }
                if {$prev ne "" && $x <= $prev} {
                    lappend P "$tat: $ix not strictly increasing ($prev, $x)"
                    break
                }
                set prev $x
            }
        }
        if {$tname ne "scalar" && $tname ne "" && $tmpl eq ""} {
            lappend P "$tat: template $tname is not defined"
        }
        set rows [$L\::table_values $tg]
        set vals [concat {*}$rows]
        set want 1
        foreach d $dims { set want [expr {$want * $d}] }
        if {[llength $vals] != $want} {
            lappend P "$tat: [llength $vals] values, indices give [join [expr {[llength $dims] ? $dims : 1}] x] = $want"
        } elseif {[llength $dims] >= 2} {
            foreach r $rows {
                if {[llength $r] != [lindex $dims end]} {
                    lappend P "$tat: a values row has [llength $r] entries, expected [lindex $dims end]"
                    break
                }
            }
        }
        set bad 0
        foreach v $vals {
            if {![string is double -strict $v]} { incr bad; continue }
        }
        if {$bad} {
            lappend P "$tat: $bad non-numeric values"
            continue
        }
        if {$kind in {rise_transition fall_transition}} {
            set neg [lmap v $vals { expr {$v <= 0 ? $v : [continue]} }]
            if {[llength $neg]} {
                lappend P "$tat: [llength $neg] transition values <= 0 (min [tcl::mathfunc::min {*}$neg])"
            }
        } elseif {$kind in {cell_rise cell_fall}} {
            set neg [lmap v $vals { expr {$v < 0 ? $v : [continue]} }]
            if {[llength $neg]} {
                lappend N "$tat: [llength $neg] negative delays (min [tcl::mathfunc::min {*}$neg])"
            }
        }
    }
}

# --- 3. Yosys + ABC map a small design onto the library ---------------------

# tests/cases/iso_wrapper.v, the always-on/isolation boundary, for a library
# that holds the functions it needs (an isolation AND-NOT, an OR-NOT, a
# buffer and an inverter); else a clock inverter chain with a buffered
# output.  Either keeps its clock cells in (* keep_hierarchy *) modules:
# synth would remove a plain buffer and fold a double inversion; the
# modules are flattened after mapping.
variable lithe::signoff::iso_wrapper [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases iso_wrapper.v]

proc lithe::signoff::clk_chain_verilog {} {
    return {// LITHE sign-off design: clock inverter chain with a buffered output.
(* keep_hierarchy *)
module lithe_inv(input a, output y);
  assign y = ~a;
endmodule

module clk_chain(input clk, output clk_n, output clk_buf);
  wire n1, n2;
  lithe_inv i1 (.a(clk), .y(n1));
  lithe_inv i2 (.a(n1), .y(n2));
  lithe_inv i3 (.a(n2), .y(clk_n));
  assign clk_buf = n2;
endmodule
}
}

# From the raw text (cheaper than parsing a 13 MB library): cell names,
# whether any cell is sequential, whether ABC can map with the library
# alone, and whether it holds what iso_wrapper.v needs.  ABC refuses a
# library with fewer than 3 combinational function classes ("Library with
# only N cell classes cannot be used") and &nf dies without a buffer, so a
# one-inverter library needs helper cells.  A class is a function's truth
# table, the smallest over the orders of its inputs.
proc lithe::signoff::lib_summary {text} {
    set cells {}
    set classes {}
    set has_seq 0
    set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text]
    set n [llength $starts]
    for {set i 0} {$i < $n} {incr i 2} {
        lassign [lindex $starts $i+1] a b
        lappend cells [string range $text $a $b]
        set end [expr {$i + 2 < $n ? [lindex $starts $i+2 0] : [string length $text]}]
        set body [string range $text $b $end]
        if {[regexp {\n\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(} $body]} {
            set has_seq 1
            continue
        }
        set funcs [regexp -all -inline {\n\s*function\s*:\s*"([^"]*)"} $body]
        if {[llength $funcs] != 2 || [catch {function_class [lindex $funcs 1]} c]} continue
        dict set classes $c 1
    }
    set has_buf [dict exists $classes 01]
    set abc_alone [expr {$has_buf && [dict size $classes] >= 3}]
    # buffer, inverter, A&!B (isobufsrc, inputiso0p), A|!B (inputiso1n)
    set iso 1
    foreach c {01 10 0010 1011} {
        if {![dict exists $classes $c]} { set iso 0 }
    }
    return [dict create cells $cells seq $has_seq abc_alone $abc_alone iso $iso]
}

# The class of a Boolean function: its truth table as a bit string (inputs
# counted in binary, first input most significant), the smallest over every
# order of its inputs.
proc lithe::signoff::function_class {func} {
    set ast [lithe::func::parse $func]
    set best ""
    foreach order [permutations [lithe::func::vars $ast]] {
        set bits ""
        foreach a [lithe::func::assignments $order] {
            append bits [lithe::func::eval $ast $a]
        }
        if {$best eq "" || [string compare $bits $best] < 0} { set best $bits }
    }
    return $best
}

proc lithe::signoff::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [permutations [lsearch -all -inline -not -exact $l $x]] {
            lappend out [linsert $p 0 $x]
        }
    }
    return $out
}

# Helper cells (BUF, NAND2, NOR2) appended to a copy of the library when ABC
# cannot use it alone.  Area and delay are huge so ABC never picks them for
# an inverter chain; if it does, the foreign-cell check fails the run.
proc lithe::signoff::helper_cells {} {
    set t {        cell_rise (lithe_abc_helper_2x2) { values ("100, 100", "100, 100"); }
        cell_fall (lithe_abc_helper_2x2) { values ("100, 100", "100, 100"); }
        rise_transition (lithe_abc_helper_2x2) { values ("100, 100", "100, 100"); }
        fall_transition (lithe_abc_helper_2x2) { values ("100, 100", "100, 100"); }}
    set s "  /* LITHE sign-off: ABC helper cells, never part of a result */\n"
    append s {  lu_table_template (lithe_abc_helper_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 1");
  }
}
    foreach {name ins func sense} {
        lithe_abc_helper_buf {A} "A" positive_unate
        lithe_abc_helper_nand2 {A B} "!(A&B)" negative_unate
        lithe_abc_helper_nor2 {A B} "!(A|B)" negative_unate
    } {
        append s "  cell ($name) {\n    area : 1000;\n"
        foreach i $ins { append s "    pin ($i) { direction : input; capacitance : 1; }\n" }
        append s "    pin (Y) {\n      direction : output;\n      function : \"$func\";\n"
        foreach i $ins {
            append s "      timing () {\n        related_pin : \"$i\";\n        timing_sense : $sense;\n$t\n      }\n"
        }
        append s "    }\n  }\n"
    }
    return $s
}

# -> dict ok cells {name count ...} log PATH checks {exit check_assert
#    instances foreign helpers problems}
proc lithe::signoff::yosys_map {lib} {
    variable seq
    variable iso_wrapper
    set lib [check_lib $lib]
    set text [lithe::work::read_file $lib]
    set sum [lib_summary $text]
    set libcells [dict get $sum cells]
    set dir [run_dir yosys $lib]
    set ys [file join $dir map.ys]
    set net [file join $dir netlist.v]
    set log [file join $dir yosys.log]
    if {[dict get $sum iso]} {
        set v $iso_wrapper
        set top iso_wrapper
    } else {
        set v [file join $dir clk_chain.v]
        set top clk_chain
        lithe::work::write_atomic $v [clk_chain_verilog]
    }
    set maplib $lib
    set helpers [expr {![dict get $sum abc_alone]}]
    if {$helpers} {
        set e [string last "\}" $text]
        if {$e < 0} { lithe_error 6105 "signoff: $lib has no closing brace" }
        set maplib [file join $dir with_helpers.lib]
        lithe::work::write_atomic $maplib \
            "[string range $text 0 [expr {$e - 1}]][helper_cells]\}\n"
    }
    set q [list apply {{p} { return "\"$p\"" }}]
    set s "read_liberty -lib [{*}$q $maplib]\n"
    append s "read_verilog [{*}$q $v]\n"
    append s "synth -top $top -flatten\n"
    # dfflibmap fails on a library without flops.
    if {[dict get $sum seq]} { append s "dfflibmap -liberty [{*}$q $lib]\n" }
    # a kept buffer module is a bare port-to-port wire after synth: insbuf
    # gives it a \$_BUF_ for ABC to map onto the library's buffer
    append s "insbuf A:keep_hierarchy\n"
    append s "abc -liberty [{*}$q $maplib]\n"
    append s "setattr -mod -unset keep_hierarchy A:keep_hierarchy\nflatten\nhierarchy -top $top\n"
    append s "opt_clean -purge\n"
    # Markers around our check: synth runs its own CHECK pass earlier.
    append s "log LITHE_CHECK_START\ncheck -assert\nlog LITHE_CHECK_PASSED\n"
    append s "stat -liberty [{*}$q $maplib]\n"
    append s "write_verilog -noattr [{*}$q $net]\n"
    lithe::work::write_atomic $ys $s
    # abc hangs when TMPDIR is long, and Yosys caches converted libraries
    # there: a short folder under the work root, else a fresh one in /tmp
    # removed afterwards, so that nothing is left behind.
    set tmp [file join [lithe::work::root] tmp]
    set own ""
    if {[string length $tmp] >= 40} {
        set own [file join /tmp lithe-yosys-[pid]-[incr seq]]
        set tmp $own
    }
    file mkdir $tmp
    try {
        set code [lithe::tool::run yosys [list -q -l $log -s $ys] $log.out [list TMPDIR $tmp]]
    } finally {
        if {$own ne ""} { file delete -force $own }
    }
    set text [lithe::tool::read_log $log]
    append text [lithe::tool::read_log $log.out]

    set problems {}
    set check_assert not_run
    if {[regexp {\nLITHE_CHECK_PASSED} $text]} {
        set check_assert pass
    } elseif {[regexp {\nLITHE_CHECK_START} $text]} {
        set check_assert fail
    }
    if {$code != 0} {
        set err [lsearch -inline -regexp [split $text \n] {^ERROR}]
        lappend problems "yosys exit $code[expr {$err ne "" ? ": $err" : ""}]"
    }
    if {$check_assert ne "pass"} { lappend problems "check -assert $check_assert" }

    set cells {}
    set foreign {}
    if {$code == 0 && [file exists $net]} {
        dict for {c n} [netlist_cells [lithe::tool::read_log $net]] {
            dict set cells $c $n
            if {$c ni $libcells} { lappend foreign $c }
        }
    }
    set ninst 0
    dict for {c n} $cells { incr ninst $n }
    if {$code == 0 && !$ninst} { lappend problems "no cell instances" }
    if {[llength $foreign]} { lappend problems "cells not in the library: [join $foreign {, }]" }
    set ok [expr {$code == 0 && $check_assert eq "pass" && $ninst > 0 && ![llength $foreign]}]
    set checks [dict create exit $code check_assert $check_assert instances $ninst \
                    foreign $foreign helpers $helpers problems $problems]
    return [dict create ok $ok design $top cells $cells log $log checks $checks]
}

# Instance counts by cell type from write_verilog -noattr output.
proc lithe::signoff::netlist_cells {text} {
    set counts {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\($} $line -> type inst]} continue
        if {$type in {module input output inout wire reg assign}} continue
        set type [string trimleft $type \\]
        dict incr counts $type
    }
    return $counts
}
