# OpenSTA times a path through each library's latch by the library's own
# setup and hold tables.  The design and its constraints are the job's
# (verify -latch_path): a Verilog file with a top whose instance of the
# latch cell is named (the enable straight from a clock port, D from a
# cell or a port), a second top with D from a port for a library that
# lacks the launching cells, and an SDC.  OpenSTA reports the setup and
# the hold check at the latch's data pin, D rising and falling; each
# library time it uses must be the library's own table at the slews and
# edges it reports, within the specification's bound (what is left is its
# 6-digit report and float slews).
package provide lithe_verify::check::latch_path 0.1
package require lithe::cmdargs
package require lithe::liberty
package require lithe::work
package require lithe::tool
package require lithe_verify::registry
package require lithe_verify::tools
package require lithe_verify::gates
package require lithe_verify::table
package require lithe_verify::fmt

namespace eval lithe_verify::check::latch_path {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register latch_path {
    order 50
    title "OpenSTA's setup and hold on a path through the latch"
    judge lithe_verify::check::latch_path::judge
    figures lithe_verify::check::latch_path::figures
    markdown lithe_verify::check::latch_path::markdown
}

# Every library, when the job gave a design: one without the cell of the
# design's latch instance fails, naming the cell (the job asked for a path
# through a latch the library cannot time).
proc lithe_verify::check::latch_path::judge {V info D} {
    set design [dict get $V designs latch_path]
    if {![dict size $design]} { return {} }
    set lib [dict get $info path]
    set cell [latch_cell $design]
    if {![has_cell [lithe::work::read_file [lithe_verify::tools::check_lib $lib]] $cell]} {
        set why "the library has no cell $cell, the design's latch instance [dict get $design instance] ([dict get $design verilog])"
        return [dict create latch [dict create ok 0 design [dict get $design top] lib $lib ref $lib log "" \
            problems [list $why] checks {} summary "no cell $cell"]]
    }
    return [dict create latch [latch_path $design $lib]]
}

proc lithe_verify::check::latch_path::figures {R} {
    set f {}
    foreach r [dict get $R libs] {
        if {[dict exists $r latch]} { lappend f [list "OpenSTA latch setup/hold [dict get $r name]" [dict get $r latch ok]] }
    }
    return $f
}

proc lithe_verify::check::latch_path::markdown {R libs} {
    set rows ""
    foreach r $libs {
        if {![dict exists $r latch]} continue
        append rows "| [dict get $r name] | [dict get $r latch design] | [dict get $r latch summary] | [ok [dict get $r latch ok]] |\n"
    }
    if {$rows eq ""} { return "" }
    set notes ""
    foreach r $libs {
        if {![dict exists $r latch]} continue
        foreach p [dict get $r latch problems] { append notes "- [dict get $r name]: $p\n" }
    }
    return "Setup and hold at the latch's data pin: OpenSTA's library time against the library's own table at OpenSTA's slews. Bound: max([pct $lithe_verify::gates::latch_bound], [format %g [expr {$lithe_verify::gates::latch_floor * 1e12}]] ps).\n\n| library | design | setup/hold: OpenSTA / table | verdict |\n|---|---|---|---|\n$rows$notes"
}

# The modules of a Verilog file: module -> instance -> cell.
proc lithe_verify::check::latch_path::instances {verilog} {
    set text [regsub -all {//[^\n]*} [lithe::work::read_file $verilog] {}]
    set out {}
    foreach {- name body} [regexp -all -inline {\mmodule\s+(\w+)(.*?)\mendmodule\M} $text] {
        dict set out $name {}
        foreach {- cell inst} [regexp -all -inline {(?n)^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(\s*\.} $body] {
            dict set out $name $inst $cell
        }
    }
    return $out
}

# The cell of the design's latch instance in its top.
proc lithe_verify::check::latch_path::latch_cell {design} {
    design_files $design
    set m [instances [dict get $design verilog]]
    set top [dict get $design top]
    set inst [dict get $design instance]
    if {![dict exists $m $top $inst]} {
        lithe_error 6111 "verify -latch_path: [dict get $design verilog] has no instance $inst in module $top"
    }
    return [dict get $m $top $inst]
}

# The design's Verilog and SDC, there to be read (error 6112).
proc lithe_verify::check::latch_path::design_files {design} {
    foreach k {verilog sdc} {
        set f [dict get $design $k]
        if {![file isfile $f] || ![file readable $f]} {
            lithe_error 6112 "verify -latch_path: the design's $k $f cannot be read"
        }
    }
}

# Whether a library's text holds a cell.
proc lithe_verify::check::latch_path::has_cell {text cell} {
    return [regexp "\\n\\s*cell\\s*\\(\\s*\"?[regsub -all {\W} $cell {\\&}]\"?\\s*\\)" $text]
}

# The script run inside sta; parameters arrive as `set` lines before it.
set lithe_verify::check::latch_path::latch_script {
read_liberty $lib_path
read_verilog $verilog_path
link_design $top
read_sdc $sdc_path
foreach {kind mm} {setup max hold min} {
    foreach edge {rise fall} {
        puts "LITHE_REPORT $kind $edge"
        report_checks -path_delay $mm -${edge}_to $inst/$data_pin -fields {slew} \
            -format full_clock_expanded -digits 6
    }
}
# The setup report shows the opening edge only; the check uses the closing
# (falling) edge's slew, read here in seconds at full precision.
set v [lindex [[get_pins $inst/$enable_pin] vertices] 0]
puts "LITHE_SLEW [$v slew fall max] [$v slew fall min] [$v slew rise max] [$v slew rise min]"
puts "LITHE_STA_DONE"
}

# latch_path DESIGN LIB ?REF? -> dict ok design lib ref log problems
#   summary checks {setup_rise {found sta table err limit share ok
#   timing_type table_kind clock_edge enable_slew d_slew} setup_fall ..
#   hold_rise .. hold_fall ..}
# DESIGN: dict verilog FILE sdc FILE top TOP port_top TOP instance INST.
# OpenSTA reads LIB; the tables compared with come from REF (default LIB):
# a copy with shifted tables as LIB shows that the comparison can fail.
# The top is TOP where LIB holds every cell it instantiates, else
# port_top.  Times in the library's unit.
proc lithe_verify::check::latch_path::latch_path {design lib {ref ""}} {
    variable latch_script
    set lib [lithe_verify::tools::check_lib $lib]
    set ref [expr {$ref eq "" ? $lib : [lithe_verify::tools::check_lib $ref]}]
    set cell [latch_cell $design]
    set inst [dict get $design instance]
    set problems {}
    lassign [latch_tables $ref $cell problems] din en tables
    set tu [dict get [lithe::liberty::units [lithe::liberty::read_header $ref] $ref] time]

    set text [lithe::work::read_file $lib]
    set top [dict get $design top]
    dict for {i c} [dict get [instances [dict get $design verilog]] $top] {
        if {![has_cell $text $c]} { set top [dict get $design port_top] }
    }
    set dir [lithe_verify::tools::run_dir latch $lib]
    set script [file join $dir latch.tcl]
    set log [file join $dir sta.log]
    set s ""
    foreach {k v} [list lib_path $lib verilog_path [file normalize [dict get $design verilog]] \
                       sdc_path [file normalize [dict get $design sdc]] top $top \
                       inst $inst data_pin $din enable_pin $en] {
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
        set c [parse_latch_report $kind $section $inst $din $en]
        dict set c found [expr {[dict get $c sta] ne ""}]
        if {![dict get $c found]} {
            lappend problems "$kind check at $din $edge: not in OpenSTA's report"
        } elseif {[dict get $c d_edge] ne $edge} {
            lappend problems "$kind check at $din $edge: OpenSTA reports $din [dict get $c d_edge]"
            dict set c found 0
        }
        # the closing edge: falling for a latch open while its enable is high
        set closing [expr {[dict get $c latch] eq "positive" ? "fall" : "rise"}]
        if {$kind eq "setup"} {
            # the report's enable line is the opening edge: the closing one
            # is the vertex's, on the max (setup) side
            dict set c enable_slew [expr {[dict size $slew] ? [dict get $slew [string index $closing 0]max] : ""}]
        } elseif {[dict get $c clock_edge] ne "" && [dict get $c clock_edge] ne $closing} {
            lappend problems "hold check at $din $edge: against $en [dict get $c clock_edge], not the closing $closing"
        }
        dict set c clock_edge $closing
        dict set c timing_type ${kind}_[expr {$closing eq "fall" ? "falling" : "rising"}]
        dict set c table_kind ${edge}_constraint
        set key [list [dict get $c timing_type] [dict get $c table_kind]]
        foreach k {table err limit share ok} { dict set c $k "" }
        dict set c ok 0
        if {[dict get $c found] && [dict get $c enable_slew] ne ""} {
            if {![dict exists $tables $key]} {
                lappend problems "$kind check at $din $edge: the library has no [join $key { }] on pin $din related to $en"
            } else {
                lassign [dict get $tables $key] clk_axis d_axis rows
                set t [lithe_verify::table::bilinear $clk_axis $d_axis $rows [dict get $c enable_slew] [dict get $c d_slew]]
                set g [lithe_verify::gates::within [dict get $c sta] $t $lithe_verify::gates::latch_bound \
                    [expr {$lithe_verify::gates::latch_floor / $tu}]]
                dict set c table $t
                foreach k {err limit share ok} { dict set c $k [dict get $g $k] }
            }
        }
        dict set checks ${kind}_$edge $c
    }
    foreach k {setup_rise setup_fall hold_rise hold_fall} {
        if {![dict exists $checks $k]} {
            lappend problems "[string map [list _ " check at $din "] $k]: no report from OpenSTA"
        }
    }
    # the hold report's closing-edge slew is the vertex's min slew
    dict for {k c} $checks {
        if {[dict get $c kind] ne "hold" || ![dict get $c found] || ![dict size $slew]} continue
        set want [dict get $slew [string index [dict get $c clock_edge] 0]min]
        if {abs([dict get $c enable_slew] - $want) > 2e-6} {
            lappend problems "$k: $en slew [dict get $c enable_slew] in the report, [format %.6f $want] at the pin"
        }
    }
    set ok [expr {[dict size $checks] == 4 && ![llength $problems]}]
    dict for {k c} $checks { if {![dict get $c ok]} { set ok 0 } }
    return [dict create ok $ok design $top lib $lib ref $ref log $log problems $problems \
                checks $checks summary [latch_summary $checks]]
}

# The four report sections of the run: kind edge text ...
proc lithe_verify::check::latch_path::latch_sections {text} {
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
# time, the data pin's slew and edge, the enable's slew and edge on the
# target clock path, the latch's sense from the endpoint line.  OpenSTA
# prints a latch's setup in its time-borrowing block as the negated margin
# (ReportPath.cc, reportBorrowing: reportLineTotalMinus "library setup
# time"): the setup time is minus the printed number.  The hold time is the
# Delay column of its line, as printed.
proc lithe_verify::check::latch_path::parse_latch_report {kind text inst din en} {
    set num {(-?[0-9.]+(?:[eE][-+]?\d+)?)}
    set c [dict create kind $kind sta "" d_slew "" d_edge "" enable_slew "" clock_edge "" latch ""]
    regexp "Endpoint: [regsub -all {\W} $inst {\\&}] \\((positive|negative) level-sensitive latch" $text -> sense
    if {[info exists sense]} { dict set c latch $sense }
    set pin [string map [list N $num I [regsub -all {\W} $inst {\\&}]] {(?n)^\s*N\s+N\s+N\s+([v^])\s+I/P\s}]
    if {[regexp [string map [list P $din] $pin] $text -> s - - e]} {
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
        if {[regexp [string map [list P $en] $pin] $text -> s - - e]} {
            dict set c enable_slew $s
            dict set c clock_edge [expr {$e eq "^" ? "rise" : "fall"}]
        }
    }
    if {[dict get $c latch] eq ""} { dict set c sta "" }
    return $c
}

# The latch's constraint tables on its data pin related to its enable, from
# the reference library: {data_in enable tables}, tables {timing_type
# table_kind} -> {clock_axis d_axis rows}, rows indexed [clock][d] whatever
# the template's variable order.
proc lithe_verify::check::latch_path::latch_tables {ref latch_cell problems_var} {
    upvar 1 $problems_var P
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
    if {![regexp {^[A-Za-z_]\w*$} $din] || ![regexp {^[A-Za-z_]\w*$} $en]} {
        lappend P "$latch_cell: no latch group whose data_in and enable are single pins"
        return [list $din $en {}]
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
            # rows run along index_1: transpose when index_1 is the data pin's transition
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
    return [list $din $en $out]
}

# One line for the report: each check's OpenSTA time / table time.
proc lithe_verify::check::latch_path::latch_summary {checks} {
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
