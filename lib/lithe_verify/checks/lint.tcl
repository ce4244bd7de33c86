# Lint: what OpenSTA accepts silently in a library.  Units, the
# voltage_map, every pin's related power and ground pins, names in
# functions, related pins, timing senses, and every table's shape and
# indices; the raw text for a missing ';' (the reader tolerates one).
# Negative cell_rise and cell_fall are notes: they are physical at slow
# input slews with light loads.
package provide lithe_verify::check::lint 0.1
package require lithe::liberty
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::tools
package require lithe_verify::fmt

namespace eval lithe_verify::check::lint {
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register lint {
    order 30
    title "Lint"
    judge lithe_verify::check::lint::judge
    figures lithe_verify::check::lint::figures
    markdown lithe_verify::check::lint::markdown
}

proc lithe_verify::check::lint::judge {V info D} {
    return [dict create lint [lint [dict get $info path]]]
}

proc lithe_verify::check::lint::figures {R} {
    return [lmap r [dict get $R libs] { list "lint [dict get $r name]" [expr {![llength [dict get $r lint problems]]}] }]
}

proc lithe_verify::check::lint::markdown {R libs} {
    set o "| library | problems | notes | verdict |\n|---|---|---|---|\n"
    foreach r $libs {
        set lp [llength [dict get $r lint problems]]
        append o "| [dict get $r name] | $lp | [llength [dict get $r lint notes]] | [ok [expr {!$lp}]] |\n"
    }
    foreach r $libs {
        foreach p [dict get $r lint problems] { append o "- lint [dict get $r name]: $p\n" }
        foreach p [dict get $r lint notes] { append o "- note [dict get $r name]: $p\n" }
    }
    return $o
}

# -> dict problems {..} notes {..}
proc lithe_verify::check::lint::lint {lib} {
    set lib [lithe_verify::tools::check_lib $lib]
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
proc lithe_verify::check::lint::lint_text {text} {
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

proc lithe_verify::check::lint::where {it} {
    return "line [lindex $it 3]"
}

# Names in a Boolean expression such as "(!KAPWR+VGND)".
proc lithe_verify::check::lint::expr_names {e} {
    set out {}
    foreach w [regexp -all -inline {[A-Za-z_][\w\[\].]*} $e] {
        if {$w ni $out} { lappend out $w }
    }
    return $out
}

proc lithe_verify::check::lint::lint_library {g problems_var notes_var} {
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

proc lithe_verify::check::lint::lint_cell {cell vmap templates problems_var notes_var} {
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
proc lithe_verify::check::lint::is_constraint {type} {
    return [regexp {^(setup|hold|recovery|removal|skew|non_seq|nochange|min_pulse_width|minimum_period)} $type]
}

proc lithe_verify::check::lint::lint_timing {t at dirs templates problems_var notes_var} {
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
proc lithe_verify::check::lint::lint_tables {g at templates problems_var notes_var} {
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
