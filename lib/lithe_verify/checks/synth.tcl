# Yosys and ABC map a design onto each library: check -assert passes, only
# the library's cells are used, and the design's latch is mapped by
# dfflibmap onto the library's latch.  The design, by what the library
# holds:
#  - the job's design (verify -synth_design: its Verilog, its top, the top
#    with a latch, and the functions a library must hold for it), where
#    the library holds every one of those functions; its latch top where
#    the library also holds a D latch transparent while its enable is
#    high;
#  - else the latch by itself (latch_alone) where the library holds such a
#    latch: a library engineer signs off the cells a library has, not a
#    function it never claimed (the report names the design mapped);
#  - else a clock inverter chain with a buffered output (clk_chain).
# The clock cells sit in (* keep_hierarchy *) modules: synth would remove a
# plain buffer and fold a double inversion; they are flattened after
# mapping.
package provide lithe_verify::check::synth 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::tool
package require lithe::func
package require lithe_verify::registry
package require lithe_verify::tools
package require lithe_verify::fmt

namespace eval lithe_verify::check::synth {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register synth {
    order 40
    title "Yosys + ABC map a design onto each library (check -assert, only the library's cells)"
    judge lithe_verify::check::synth::judge
    figures lithe_verify::check::synth::figures
    markdown lithe_verify::check::synth::markdown
}

proc lithe_verify::check::synth::judge {V info D} {
    return [dict create yosys [yosys_map [dict get $info path] [dict get $V designs synth]]]
}

proc lithe_verify::check::synth::figures {R} {
    return [lmap r [dict get $R libs] { list "Yosys/ABC [dict get $r name]" [dict get $r yosys ok] }]
}

proc lithe_verify::check::synth::markdown {R libs} {
    set o "| library | design | cells used | verdict |\n|---|---|---|---|\n"
    foreach r $libs {
        set y [dict get $r yosys]
        set cells {}
        dict for {c n} [dict get $y cells] { lappend cells "$n x $c" }
        append o "| [dict get $r name] | [dict get $y design] | [join $cells {, }] | [ok [dict get $y ok]] |\n"
    }
    return $o
}

proc lithe_verify::check::synth::latch_alone_verilog {} {
    return {// LITHE sign-off design: one D latch, transparent while en is high.
module latch_alone(input en, input d, output reg q);
  always @* if (en) q <= d;
endmodule
}
}

proc lithe_verify::check::synth::clk_chain_verilog {} {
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
# library alone, and the classes of its single-output functions.  ABC
# refuses a library with fewer than 3 combinational function classes
# ("Library with only N cell classes cannot be used") and &nf dies without
# a buffer, so a one-inverter library needs stand-in cells.  A class is a
# function's truth table, the smallest over the orders of its inputs.
proc lithe_verify::check::synth::lib_summary {text} {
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
    return [dict create cells $cells seq $has_seq latches $latches abc_alone $abc_alone classes [dict keys $classes]]
}

# Whether a library (lib_summary's) holds every function a design needs
# (Liberty function strings).
proc lithe_verify::check::synth::holds {sum functions} {
    foreach f $functions {
        if {[function_class $f] ni [dict get $sum classes]} { return 0 }
    }
    return 1
}

# Whether a cell's text is a D latch transparent while a plain pin is high:
# one latch group whose enable and data_in are single pins, and an output
# whose function is the latch's state.  An inverted enable ("!G") would take
# a $_DLATCH_N_, which no design here has.
proc lithe_verify::check::synth::latch_p {body} {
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
proc lithe_verify::check::synth::function_class {func} {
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

proc lithe_verify::check::synth::permutations {l} {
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
proc lithe_verify::check::synth::standin_cells {} {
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

# yosys_map LIB DESIGN -> dict ok design TOP cells {name count ...} log
# PATH checks {exit check_assert instances foreign standins latches
# problems}; latches is {expected N found M}: the design's latches against
# the instances of the library's latch cells in the mapped netlist.  DESIGN:
# {} or a dict verilog FILE top TOP ?latch_top TOP? functions {F ...}.
proc lithe_verify::check::synth::yosys_map {lib {design {}}} {
    set lib [lithe_verify::tools::check_lib $lib]
    set text [lithe::work::read_file $lib]
    set sum [lib_summary $text]
    set libcells [dict get $sum cells]
    set latchcells [dict get $sum latches]
    set dir [lithe_verify::tools::run_dir yosys $lib]
    set ys [file join $dir map.ys]
    set net [file join $dir netlist.v]
    set log [file join $dir yosys.log]
    # the design's latches: one in the design's latch top and in latch_alone
    set latch [expr {[llength $latchcells] ? 1 : 0}]
    if {[dict size $design] && [holds $sum [dict get $design functions]]} {
        set v [file normalize [dict get $design verilog]]
        set want_latches [expr {$latch && [dict exists $design latch_top]}]
        set top [dict get $design [expr {$want_latches ? "latch_top" : "top"}]]
    } elseif {$latch} {
        set want_latches 1
        set v [file join $dir latch_alone.v]
        set top latch_alone
        lithe::work::write_atomic $v [latch_alone_verilog]
    } else {
        set want_latches 0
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
        set own [file join /tmp lithe-yosys-[pid]-[lithe_verify::tools::next]]
        set tmp $own
    }
    file mkdir $tmp
    try {
        # Yosys writes its command history under HOME on every exit: the run
        # folder, so that a run leaves nothing outside the work folder
        set code [lithe::tool::run yosys [list -q -l $log -s $ys] $log.out [list TMPDIR $tmp HOME $dir]]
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
        # an input file's error comes as FILE:LINE: ERROR: ...
        set err [lsearch -inline -regexp [split $text \n] {(^|: )ERROR}]
        lappend problems "yosys exit $code[expr {$err ne "" ? ": $err" : ""}]"
    }
    if {$check_assert eq "not_run"} {
        # no marker: Yosys stopped before check -assert, or is not the Yosys this script is for
        lappend problems "check -assert not_run: yosys printed neither LITHE_CHECK_START nor LITHE_CHECK_PASSED (log $log)"
    } elseif {$check_assert ne "pass"} {
        lappend problems "check -assert $check_assert"
    }
    if {$code == 0 && ![file exists $net]} { lappend problems "yosys wrote no netlist $net" }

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
proc lithe_verify::check::synth::netlist_cells {text} {
    set counts {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\($} $line -> type inst]} continue
        if {$type in {module input output inout wire reg assign}} continue
        set type [string trimleft $type \\]
        dict incr counts $type
    }
    return $counts
}
