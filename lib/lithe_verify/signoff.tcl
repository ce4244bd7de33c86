# Sign-off checks on Liberty files that LITHE writes: does OpenSTA read it
# without a word, does our own lint find what OpenSTA silently accepts, does
# Yosys+ABC map a small design onto it, and does OpenSTA time a path through
# its latch by the library's own setup and hold tables.  Independent of the
# characteriser on purpose: these judge the output, not the code that made it.
package provide lithe::signoff 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::liberty
package require lithe::tool
package require lithe::func
package require lithe::gates
package require lithe::spec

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

# The design mapped, by what the library holds (lib_summary):
#  - the isolation functions (an isolation AND-NOT, an OR-NOT, a buffer and
#    an inverter) and a D latch transparent while its enable is high:
#    iso_wrapper_latch of tests/cases/iso_wrapper.v, the always-on/isolation
#    boundary with an isolation latch, which dfflibmap must map onto the
#    library's latch;
#  - the functions but no such latch: iso_wrapper, the same boundary
#    without the latch.  A library of combinational isolation cells is
#    complete as it stands: a library engineer signs off the cells it has,
#    not a latch it never claimed (the report names the design mapped);
#  - the latch but not the functions: latch_alone, the latch by itself;
#  - neither: a clock inverter chain with a buffered output.
# The clock cells sit in (* keep_hierarchy *) modules: synth would remove a
# plain buffer and fold a double inversion; they are flattened after mapping.
variable lithe::signoff::cases [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests cases]
variable lithe::signoff::iso_wrapper [file join $lithe::signoff::cases iso_wrapper.v]

proc lithe::signoff::latch_alone_verilog {} {
    return {// LITHE sign-off design: one D latch, transparent while en is high.
module latch_alone(input en, input d, output reg q);
  always @* if (en) q <= d;
endmodule
}
}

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
# whether any cell is sequential, its D latches with an active-high enable
# (what dfflibmap maps a $_DLATCH_P_ onto), whether ABC can map with the
# library alone, and whether it holds what iso_wrapper.v needs.  ABC refuses a
# library with fewer than 3 combinational function classes ("Library with
# only N cell classes cannot be used") and &nf dies without a buffer, so a
# one-inverter library needs stand-in cells.  A class is a function's truth
# table, the smallest over the orders of its inputs.
proc lithe::signoff::lib_summary {text} {
    set cells {}
    set classes {}
    set has_seq 0
    set latches {}
    set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text]
    set n [llength $starts]
    for {set i 0} {$i < $n} {incr i 2} {
        lassign [lindex $starts $i+1] a b
        lappend cells [string range $text $a $b]
        set end [expr {$i + 2 < $n ? [lindex $starts $i+2 0] : [string length $text]}]
        set body [string range $text $b $end]
        if {[regexp {\n\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(} $body]} {
            set has_seq 1
            if {[latch_p $body]} { lappend latches [lindex $cells end] }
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
    return [dict create cells $cells seq $has_seq latches $latches abc_alone $abc_alone iso $iso]
}

# Whether a cell's text is a D latch transparent while a plain pin is high:
# one latch group whose enable and data_in are single pins, and an output
# whose function is the latch's state.  An inverted enable ("!G") would take
# a $_DLATCH_N_, which no design here has.
proc lithe::signoff::latch_p {body} {
    # a name, quoted or not, captured; ID in each pattern stands for it
    set id {"?\s*([A-Za-z_]\w*)\s*"?}
    set re [string map [list ID $id] {\n\s*latch\s*\(\s*ID[,)][^\{]*\{([^\}]*)\}}]
    if {![regexp $re $body -> state lg]} { return 0 }
    foreach a {enable data_in} {
        if {![regexp [string map [list ID $id A $a] {\mA\s*:\s*ID;}] $lg]} { return 0 }
    }
    set re [string map [list S $state] {\n\s*function\s*:\s*"\s*\(?\s*S\s*\)?\s*"}]
    return [regexp $re $body]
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

# Stand-in cells (BUF, NAND2, NOR2) appended to a copy of the library when ABC
# cannot use it alone.  Area and delay are huge so ABC never picks them for
# an inverter chain; if it does, the foreign-cell check fails the run.
proc lithe::signoff::standin_cells {} {
    set t {        cell_rise (lithe_abc_standin_2x2) { values ("100, 100", "100, 100"); }
        cell_fall (lithe_abc_standin_2x2) { values ("100, 100", "100, 100"); }
        rise_transition (lithe_abc_standin_2x2) { values ("100, 100", "100, 100"); }
        fall_transition (lithe_abc_standin_2x2) { values ("100, 100", "100, 100"); }}
    set s "  /* LITHE sign-off: cells standing in for what ABC needs, never part of a result */\n"
    append s {  lu_table_template (lithe_abc_standin_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 1");
  }
}
    foreach {name ins func sense} {
        lithe_abc_standin_buf {A} "A" positive_unate
        lithe_abc_standin_nand2 {A B} "!(A&B)" negative_unate
        lithe_abc_standin_nor2 {A B} "!(A|B)" negative_unate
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

# -> dict ok design TOP cells {name count ...} log PATH checks {exit
#    check_assert instances foreign standins latches problems}; latches is
#    {expected N found M}: the design's latches against the instances of the
#    library's latch cells in the mapped netlist.
proc lithe::signoff::yosys_map {lib} {
    variable seq
    variable iso_wrapper
    set lib [check_lib $lib]
    set text [lithe::work::read_file $lib]
    set sum [lib_summary $text]
    set libcells [dict get $sum cells]
    set latchcells [dict get $sum latches]
    set dir [run_dir yosys $lib]
    set ys [file join $dir map.ys]
    set net [file join $dir netlist.v]
    set log [file join $dir yosys.log]
    # the designs' latches: one each in iso_wrapper_latch and latch_alone
    set want_latches [expr {[llength $latchcells] ? 1 : 0}]
    if {[dict get $sum iso]} {
        set v $iso_wrapper
        set top [expr {$want_latches ? "iso_wrapper_latch" : "iso_wrapper"}]
    } elseif {$want_latches} {
        set v [file join $dir latch_alone.v]
        set top latch_alone
        lithe::work::write_atomic $v [latch_alone_verilog]
    } else {
        set v [file join $dir clk_chain.v]
        set top clk_chain
        lithe::work::write_atomic $v [clk_chain_verilog]
    }
    set maplib $lib
    set standins [expr {![dict get $sum abc_alone]}]
    if {$standins} {
        set e [string last "\}" $text]
        if {$e < 0} { lithe_error 6105 "signoff: $lib has no closing brace" }
        set maplib [file join $dir with_standins.lib]
        lithe::work::write_atomic $maplib \
            "[string range $text 0 [expr {$e - 1}]][standin_cells]\}\n"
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
    set nlatch 0
    foreach c $latchcells {
        if {[dict exists $cells $c]} { incr nlatch [dict get $cells $c] }
    }
    if {$code == 0 && !$ninst} { lappend problems "no cell instances" }
    if {[llength $foreign]} { lappend problems "cells not in the library: [join $foreign {, }]" }
    # dfflibmap leaves a latch it cannot map as a Yosys cell (a foreign
    # cell above); say so by name too
    if {$code == 0 && $nlatch != $want_latches} {
        lappend problems "$nlatch instance(s) of the latch cells ([join $latchcells {, }]) for the design's $want_latches latch(es)"
    }
    set ok [expr {$code == 0 && $check_assert eq "pass" && $ninst > 0 && ![llength $foreign]
                  && $nlatch == $want_latches}]
    set checks [dict create exit $code check_assert $check_assert instances $ninst \
                    foreign $foreign standins $standins \
                    latches [dict create expected $want_latches found $nlatch] problems $problems]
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

# --- 4. OpenSTA times a path through the latch ------------------------------

# tests/cases/latch_path.v and latch_path.sdc: a clock port on the latch's
# SLEEP_B, D from an inputiso1n (or from a port, latch_path_port, for a
# library without one), Q to a port.  OpenSTA reports the setup and the hold
# check at the latch's D, D rising and falling; each library time it uses
# must be the library's own table at the slews and edges it reports.
namespace eval lithe::signoff {
    variable latch_cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    variable latch_launch sky130_fd_sc_hd__lpflow_inputiso1n_1
    # OpenSTA interpolates the same tables bilinearly; what is left is its
    # 6-digit report and float slews, far inside 1% or 1 ps.
    variable latch_bound [lithe::spec::get figure latch_path bound]
    variable latch_floor [lithe::spec::get figure latch_path floor]
}

# Whether the library holds the latch the path is built on.
proc lithe::signoff::has_latch {lib} {
    variable latch_cell
    set text [lithe::work::read_file [check_lib $lib]]
    return [regexp "\\n\\s*cell\\s*\\(\\s*\"?$latch_cell\"?\\s*\\)" $text]
}

# The script run inside sta; parameters arrive as `set` lines before it.
set lithe::signoff::latch_script {
read_liberty $lib_path
read_verilog $verilog_path
link_design $top
read_sdc $sdc_path
foreach {kind mm} {setup max hold min} {
    foreach edge {rise fall} {
        puts "LITHE_REPORT $kind $edge"
        report_checks -path_delay $mm -${edge}_to u_latch/D -fields {slew} \
            -format full_clock_expanded -digits 6
    }
}
# The setup report shows the opening edge only; the check uses the closing
# (falling) edge's slew, read here in seconds at full precision.
set v [lindex [[get_pins u_latch/SLEEP_B] vertices] 0]
puts "LITHE_SLEW [$v slew fall max] [$v slew fall min] [$v slew rise max] [$v slew rise min]"
puts "LITHE_STA_DONE"
}

# latch_path LIB ?REF? -> dict ok design log problems summary checks {
#   setup_rise {found sta table err limit share ok timing_type table_kind
#   clock_edge sleep_b_slew d_slew} setup_fall .. hold_rise .. hold_fall ..}
# OpenSTA reads LIB; the tables compared with come from REF (default LIB):
# a copy with shifted tables as LIB shows that the comparison can fail.
# Times in the library's unit.
proc lithe::signoff::latch_path {lib {ref ""}} {
    variable cases
    variable latch_cell
    variable latch_launch
    variable latch_script
    variable latch_bound
    variable latch_floor
    set lib [check_lib $lib]
    set ref [expr {$ref eq "" ? $lib : [check_lib $ref]}]
    set problems {}
    set tables [latch_tables $ref problems]
    set tu [dict get [lithe::liberty::units [lithe::liberty::read_header $ref] $ref] time]

    set top [expr {[regexp "\\n\\s*cell\\s*\\(\\s*\"?$latch_launch\"?\\s*\\)" \
        [lithe::work::read_file $lib]] ? "latch_path" : "latch_path_port"}]
    set dir [run_dir latch $lib]
    set script [file join $dir latch.tcl]
    set log [file join $dir sta.log]
    set s ""
    foreach {k v} [list lib_path $lib verilog_path [file join $cases latch_path.v] \
                       sdc_path [file join $cases latch_path.sdc] top $top] {
        append s [list set $k $v] \n
    }
    lithe::work::write_atomic $script "$s$latch_script"
    set code [lithe::tool::run sta [list -no_init -no_splash -exit $script] $log]
    set text [lithe::tool::read_log $log]
    if {$code != 0} { lappend problems "sta exit $code" }
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)} $line]} { lappend problems "sta: $line" }
    }
    if {![regexp {\nLITHE_STA_DONE} $text]} { lappend problems "sta did not reach the end of its script" }
    set slew {}
    if {[regexp {\nLITHE_SLEW (\S+) (\S+) (\S+) (\S+)} $text -> fmax fmin rmax rmin]} {
        foreach k {fmax fmin rmax rmin} { dict set slew $k [expr {[set $k] / $tu}] }
    }

    set checks {}
    foreach {kind edge section} [latch_sections $text] {
        set c [parse_latch_report $kind $section]
        dict set c found [expr {[dict get $c sta] ne ""}]
        if {![dict get $c found]} {
            lappend problems "$kind check at D $edge: not in OpenSTA's report"
        } elseif {[dict get $c d_edge] ne $edge} {
            lappend problems "$kind check at D $edge: OpenSTA reports D [dict get $c d_edge]"
            dict set c found 0
        }
        # the closing edge: falling for a latch open while its enable is high
        set closing [expr {[dict get $c latch] eq "positive" ? "fall" : "rise"}]
        if {$kind eq "setup"} {
            # the report's SLEEP_B line is the opening edge: the closing one
            # is the vertex's, on the max (setup) side
            dict set c sleep_b_slew [expr {[dict size $slew] ? [dict get $slew [string index $closing 0]max] : ""}]
        } elseif {[dict get $c clock_edge] ne "" && [dict get $c clock_edge] ne $closing} {
            lappend problems "hold check at D $edge: against SLEEP_B [dict get $c clock_edge], not the closing $closing"
        }
        dict set c clock_edge $closing
        dict set c timing_type ${kind}_[expr {$closing eq "fall" ? "falling" : "rising"}]
        dict set c table_kind ${edge}_constraint
        set key [list [dict get $c timing_type] [dict get $c table_kind]]
        foreach k {table err limit share ok} { dict set c $k "" }
        dict set c ok 0
        if {[dict get $c found] && [dict get $c sleep_b_slew] ne ""} {
            if {![dict exists $tables $key]} {
                lappend problems "$kind check at D $edge: the library has no [join $key { }] on pin D related to SLEEP_B"
            } else {
                lassign [dict get $tables $key] clk_axis d_axis rows
                set t [bilinear $clk_axis $d_axis $rows [dict get $c sleep_b_slew] [dict get $c d_slew]]
                set g [lithe::gates::within [dict get $c sta] $t $latch_bound [expr {$latch_floor / $tu}]]
                dict set c table $t
                foreach k {err limit share ok} { dict set c $k [dict get $g $k] }
            }
        }
        dict set checks ${kind}_$edge $c
    }
    # the hold report's closing-edge slew is the vertex's min slew
    dict for {k c} $checks {
        if {[dict get $c kind] ne "hold" || ![dict get $c found] || ![dict size $slew]} continue
        set want [dict get $slew [string index [dict get $c clock_edge] 0]min]
        if {abs([dict get $c sleep_b_slew] - $want) > 2e-6} {
            lappend problems "$k: SLEEP_B slew [dict get $c sleep_b_slew] in the report, [format %.6f $want] at the pin"
        }
    }
    set ok [expr {[dict size $checks] == 4 && ![llength $problems]}]
    dict for {k c} $checks { if {![dict get $c ok]} { set ok 0 } }
    return [dict create ok $ok design $top lib $lib ref $ref log $log problems $problems \
                checks $checks summary [latch_summary $checks]]
}

# The four report sections of the run: kind edge text ...
proc lithe::signoff::latch_sections {text} {
    set out {}
    set text \n$text
    set marks [regexp -all -indices -inline {\nLITHE_REPORT (setup|hold) (rise|fall)} $text]
    set n [llength $marks]
    for {set i 0} {$i < $n} {incr i 3} {
        set kind [string range $text {*}[lindex $marks $i+1]]
        set edge [string range $text {*}[lindex $marks $i+2]]
        set a [lindex $marks $i 1]
        set b [expr {$i + 3 < $n ? [lindex $marks $i+3 0] : [string length $text]}]
        lappend out $kind $edge [string range $text $a $b]
    }
    return $out
}

# One report_checks section (full_clock_expanded, slew field): the library
# time, D's slew and edge, SLEEP_B's slew and edge on the target clock path,
# the latch's sense from the endpoint line.  OpenSTA prints a latch's setup
# in its time-borrowing block as the negated margin (ReportPath.cc,
# reportBorrowing: reportLineTotalMinus "library setup time"): the setup
# time is minus the printed number.  The hold time is the Delay column of
# its line, as printed.
proc lithe::signoff::parse_latch_report {kind text} {
    set num {(-?[0-9.]+(?:[eE][-+]?\d+)?)}
    set c [dict create kind $kind sta "" d_slew "" d_edge "" sleep_b_slew "" clock_edge "" latch ""]
    regexp {Endpoint: u_latch \((positive|negative) level-sensitive latch} $text -> sense
    if {[info exists sense]} { dict set c latch $sense }
    set pin [string map [list N $num] {(?n)^\s*N\s+N\s+N\s+([v^])\s+u_latch/P\s}]
    if {[regexp [string map {P D} $pin] $text -> s - - e]} {
        dict set c d_slew $s
        dict set c d_edge [expr {$e eq "^" ? "rise" : "fall"}]
    }
    if {$kind eq "setup"} {
        if {[regexp [string map [list N $num] {(?n)^library setup time\s+N\s*$}] $text -> v]} {
            dict set c sta [expr {-$v}]
        }
    } else {
        if {[regexp [string map [list N $num] {(?n)^\s+N\s+N\s+library hold time\s*$}] $text -> v]} {
            dict set c sta $v
        }
        if {[regexp [string map {P SLEEP_B} $pin] $text -> s - - e]} {
            dict set c sleep_b_slew $s
            dict set c clock_edge [expr {$e eq "^" ? "rise" : "fall"}]
        }
    }
    if {[dict get $c latch] eq ""} { dict set c sta "" }
    return $c
}

# The latch's constraint tables on its data pin related to its enable, from
# the reference library: {timing_type table_kind} -> {clock_axis d_axis
# rows}, rows indexed [clock][d] whatever the template's variable order.
proc lithe::signoff::latch_tables {ref problems_var} {
    upvar 1 $problems_var P
    variable latch_cell
    set L lithe::liberty
    set cell [$L\::read_cell $ref $latch_cell]
    if {$cell eq {}} {
        lithe_error 6110 "signoff: $ref has no cell $latch_cell to time a latch path on"
    }
    set templates {}
    foreach t [$L\::groups [$L\::read_header $ref] lu_table_template] {
        dict set templates [lindex [dict get $t args] 0] $t
    }
    set lg [$L\::group $cell latch]
    set din ""
    set en ""
    if {$lg ne {}} {
        set din [string trim [$L\::attr $lg data_in] {" }]
        set en [string trim [$L\::attr $lg enable] {" }]
    }
    if {$din ne "D" || $en ne "SLEEP_B"} {
        lappend P "$latch_cell: no latch group with data_in D and enable SLEEP_B (latch_path.v wires those pins)"
        return {}
    }
    set out {}
    foreach t [$L\::groups [$L\::group $cell pin $din] timing] {
        if {[$L\::attr $t related_pin] ne $en} continue
        set type [$L\::attr $t timing_type]
        if {$type ni {setup_falling hold_falling setup_rising hold_rising}} continue
        foreach q {rise_constraint fall_constraint} {
            set tg [$L\::group $t $q]
            if {$tg eq {}} continue
            set tname [lindex [dict get $tg args] 0]
            if {![dict exists $templates $tname]} {
                lappend P "$latch_cell $type $q: template $tname is not in the header"
                continue
            }
            set tmpl [dict get $templates $tname]
            set ax {}
            foreach ix {1 2} {
                set idx [$L\::numbers [$L\::cattr $tg index_$ix]]
                if {![llength $idx]} { set idx [$L\::numbers [$L\::cattr $tmpl index_$ix]] }
                dict set ax [string trim [$L\::attr $tmpl variable_$ix] {" }] [list $ix $idx]
            }
            if {![dict exists $ax related_pin_transition] || ![dict exists $ax constrained_pin_transition]} {
                lappend P "$latch_cell $type $q: template $tname is not related_pin_transition x constrained_pin_transition"
                continue
            }
            lassign [dict get $ax related_pin_transition] cix clk_axis
            lassign [dict get $ax constrained_pin_transition] - d_axis
            set rows [$L\::table_values $tg]
            # rows run along index_1: transpose when index_1 is D's transition
            if {$cix == 2} {
                set tr {}
                for {set j 0} {$j < [llength $clk_axis]} {incr j} {
                    lappend tr [lmap r $rows { lindex $r $j }]
                }
                set rows $tr
            }
            dict set out [list $type $q] [list $clk_axis $d_axis $rows]
        }
    }
    return $out
}

# Bilinear interpolation of rows[i][j] over axes xs (i) and ys (j) at (x, y),
# extrapolating linearly from the outer intervals as OpenSTA does; an axis of
# one point is constant along it.
proc lithe::signoff::bilinear {xs ys rows x y} {
    lassign [axis_pos $xs $x] i tx
    lassign [axis_pos $ys $y] j ty
    set v {}
    foreach ii [list $i [expr {min($i + 1, [llength $xs] - 1)}]] {
        set r [lindex $rows $ii]
        set a [lindex $r $j]
        set b [lindex $r [expr {min($j + 1, [llength $ys] - 1)}]]
        lappend v [expr {$a + $ty * ($b - $a)}]
    }
    lassign $v a b
    return [expr {$a + $tx * ($b - $a)}]
}

# {interval fraction} of x on an increasing axis: the interval holding x,
# or the first or last one outside the axis (fraction < 0 or > 1).
proc lithe::signoff::axis_pos {xs x} {
    set n [llength $xs]
    if {$n < 2} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs $i+1]} { incr i }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    return [list $i [expr {double($x - $x0) / ($x1 - $x0)}]]
}

# One line for the report: each check's OpenSTA time / table time.
proc lithe::signoff::latch_summary {checks} {
    set out {}
    dict for {k c} $checks {
        if {![dict get $c found] || [dict get $c table] eq ""} {
            lappend out "$k: missing"
            continue
        }
        lappend out [format "%s %.5f / %.5f (%.2f of the bound)" $k [dict get $c sta] [dict get $c table] [dict get $c share]]
    }
    return [join $out {; }]
}
