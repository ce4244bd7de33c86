# Liberty I/O: a small reader (groups, simple and complex attributes) and
# the writer primitives.  The reader is used on the kit's Liberty (header and
# one cell at a time, located by text search since the file is 13 MB) and on
# LITHE's own output by the verifier and the lint.
#
# A group is a dict: type, args (list), items (ordered list of
# {simple NAME VALUE} | {complex NAME ARGS} | {group GROUP}), file, line.
package provide lithe::liberty 0.1
package require lithe::cmdargs
package require lithe::memo

namespace eval lithe::liberty {
    namespace import ::lithe::cmdargs::lithe_error
    # whole files read (read_file): a lithe::memo store
    variable parsed {}
    # parts of large files read (read_header, read_cell): key -> group
    variable memo {}
    namespace export quote fmt_num fmt_list emit_item emit_group emit_arg simple complex group_item table
}

# Tokens: {text line}.  Comments and line continuations are dropped.
proc lithe::liberty::tokenize {text {line0 1} {file ""}} {
    set toks {}
    set line $line0
    set pos 0
    set n [string length $text]
    # one token at pos, told apart by its first character: the regexp has
    # no capturing group, which would cost it a second pass over each
    # match, and a quoted string (a table's row) is found without it
    set re {\A(?:\s+|/\*|[(){}:;,]|\\|[^\s(){}:;,"\\]+)}
    set kinds {( lp ) rp \{ lb \} rb : colon ; semi , comma}
    while {$pos < $n} {
        set c [string index $text $pos]
        set b -1
        if {$c eq "\""} {
            # the first quote that no backslash escapes ends it
            set b $pos
            while 1 {
                set b [string first "\"" $text [expr {$b + 1}]]
                if {$b < 0} break
                set e $b
                while {[string index $text [expr {$e - 1}]] eq "\\" && $e - 1 > $pos} { incr e -1 }
                if {($b - $e) % 2 == 0} break
            }
        } elseif {[regexp -start $pos -indices $re $text all]} {
            set b [lindex $all 1]
        }
        if {$b < 0} {
            lithe_error 5001 "Liberty $file line $line: cannot read text: [string range $text $pos [expr {$pos+30}]]"
        }
        if {$c eq "\""} {
            lappend toks [list string [string range $text [expr {$pos + 1}] [expr {$b - 1}]] $line]
            incr line [regexp -all {\n} [string range $text $pos $b]]
        } elseif {$c eq "/" && $b == $pos + 1 && [string index $text $b] eq "*"} {
            # a comment (a word that starts with /* and goes on is a word)
            set e [string first "*/" $text [expr {$pos + 2}]]
            if {$e < 0} { lithe_error 5002 "Liberty $file line $line: unterminated comment" }
            set b [expr {$e + 1}]
            incr line [regexp -all {\n} [string range $text $pos $b]]
        } elseif {[string is space $c]} {
            incr line [regexp -all {\n} [string range $text $pos $b]]
        } elseif {[dict exists $kinds $c]} {
            lappend toks [list [dict get $kinds $c] $c $line]
        } elseif {$c ne "\\"} {
            lappend toks [list word [string range $text $pos $b] $line]
        }
        set pos [expr {$b + 1}]
    }
    return $toks
}

# Parse text holding one or more statements; returns the list of items.
proc lithe::liberty::parse {text {file ""} {line0 1}} {
    variable T
    variable I
    variable F $file
    # the groups open at the current token, outermost first: what a file
    # that ends too soon was cut inside of
    variable opened {}
    set T [tokenize $text $line0 $file]
    set I 0
    set items [parse_items 0]
    unset T
    return $items
}

# Where the parse stands, for an error: " inside GROUP (ARGS) of line N > ...".
proc lithe::liberty::inside {} {
    variable opened
    if {![llength $opened]} { return "" }
    return " inside [join $opened { > }]"
}

proc lithe::liberty::peek {} {
    variable T
    variable I
    return [lindex $T $I]
}

proc lithe::liberty::next_tok {expect} {
    variable T
    variable I
    variable F
    set t [lindex $T $I]
    if {$t eq ""} {
        lithe_error 5003 "Liberty $F: unexpected end of file (wanted $expect)[inside]"
    }
    if {$expect ne "" && [lindex $t 0] ni $expect} {
        lithe_error 5004 "Liberty $F line [lindex $t 2]: expected $expect, found '[lindex $t 1]'"
    }
    incr I
    return $t
}

proc lithe::liberty::parse_items {nested} {
    variable F
    set items {}
    while 1 {
        set t [peek]
        if {$t eq ""} {
            if {$nested} { lithe_error 5007 "Liberty $F: unexpected end of file[inside]" }
            break
        }
        if {[lindex $t 0] eq "rb"} {
            if {!$nested} { lithe_error 5008 "Liberty $F line [lindex $t 2]: unmatched '\}'" }
            next_tok rb
            break
        }
        if {[lindex $t 0] eq "semi"} { next_tok semi; continue }
        lappend items [parse_statement]
    }
    return $items
}

proc lithe::liberty::parse_statement {} {
    variable F
    set name_tok [next_tok {word string}]
    set name [lindex $name_tok 1]
    set line [lindex $name_tok 2]
    set t [next_tok {colon lp}]
    if {[lindex $t 0] eq "colon"} {
        set parts {}
        while {[lindex [peek] 0] ni {semi rb {}}} {
            lappend parts [lindex [next_tok {word string}] 1]
        }
        if {[lindex [peek] 0] eq "semi"} { next_tok semi }
        return [list simple $name [join $parts " "] $line]
    }
    set args {}
    while {[lindex [peek] 0] ne "rp"} {
        set a [next_tok {word string comma}]
        if {[lindex $a 0] ne "comma"} { lappend args [lindex $a 1] }
    }
    next_tok rp
    if {[lindex [peek] 0] eq "lb"} {
        next_tok lb
        variable opened
        lappend opened "$name ([join $args {, }]) of line $line"
        set items [parse_items 1]
        set opened [lrange $opened 0 end-1]
        return [list group [dict create type $name args $args items $items file $F line $line]]
    }
    if {[lindex [peek] 0] eq "semi"} { next_tok semi }
    return [list complex $name $args $line]
}

# --- queries on a group dict ---------------------------------------------
proc lithe::liberty::groups {g {type ""} {name ""}} {
    set out {}
    foreach it [dict get $g items] {
        if {[lindex $it 0] ne "group"} continue
        set sub [lindex $it 1]
        if {$type ne "" && [dict get $sub type] ne $type} continue
        if {$name ne "" && [lindex [dict get $sub args] 0] ne $name} continue
        lappend out $sub
    }
    return $out
}

proc lithe::liberty::group {g type {name ""}} {
    set l [groups $g $type $name]
    if {![llength $l]} { return {} }
    return [lindex $l 0]
}

# Simple attribute value, or the default when absent.
proc lithe::liberty::attr {g name {default ""}} {
    foreach it [dict get $g items] {
        if {[lindex $it 0] eq "simple" && [lindex $it 1] eq $name} {
            return [lindex $it 2]
        }
    }
    return $default
}

proc lithe::liberty::has_attr {g name} {
    foreach it [dict get $g items] {
        if {[lindex $it 0] in {simple complex} && [lindex $it 1] eq $name} { return 1 }
    }
    return 0
}

# Complex attribute args (list), or {} when absent.
proc lithe::liberty::cattr {g name} {
    foreach it [dict get $g items] {
        if {[lindex $it 0] eq "complex" && [lindex $it 1] eq $name} {
            return [lindex $it 2]
        }
    }
    return {}
}

proc lithe::liberty::cattrs {g name} {
    set out {}
    foreach it [dict get $g items] {
        if {[lindex $it 0] eq "complex" && [lindex $it 1] eq $name} {
            lappend out [lindex $it 2]
        }
    }
    return $out
}

# {"0.01, 0.02"} or "0.01, 0.02" -> {0.01 0.02}
proc lithe::liberty::numbers {s} {
    set out {}
    foreach part $s {
        foreach v [split [string map {"," " "} $part]] {
            if {$v ne ""} { lappend out $v }
        }
    }
    return $out
}

# Table values as a list of rows.
proc lithe::liberty::table_values {tg} {
    set rows {}
    foreach r [cattr $tg values] { lappend rows [numbers $r] }
    return $rows
}

# --- reading a whole file or parts of a large one -------------------------
# The parse is kept for the last few files read (lithe::memo).
proc lithe::liberty::read_file {path} {
    variable parsed
    if {![file readable $path]} {
        lithe_error 5005 "Liberty: cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[lithe::memo::get parsed $path $text lib]} { return $lib }
    set items [parse $text $path]
    foreach it $items {
        if {[lindex $it 0] eq "group" && [dict get [lindex $it 1] type] eq "library"} {
            return [lithe::memo::put parsed $path $text [lindex $it 1]]
        }
    }
    lithe_error 5006 "Liberty $path: no library group"
}

# The library header: everything before the first cell group, as a library
# group with no cells.  Avoids parsing the whole 13 MB kit file.
proc lithe::liberty::read_header {path} {
    set key [list header [stamp $path]]
    if {[memo_get $key g]} { return $g }
    set text [slurp $path]
    if {![regexp -indices {\n\s*cell\s*\(} $text m]} {
        return [read_file $path]
    }
    set head "[string range $text 0 [lindex $m 0]]\n\}\n"
    set items [parse $head $path]
    return [memo_set $key [lindex [lindex $items 0] 1]]
}

# One cell group of a library, found by name.  Returns {} when absent
# from a whole file; a file that ends inside a group is cut, and its cells
# cannot be told present or absent (5012, 5013).
proc lithe::liberty::read_cell {path cell} {
    set key [list cell [stamp $path] $cell]
    if {[memo_get $key g]} { return $g }
    set text [slurp $path]
    set re "\\n\\s*(cell)\\s*\\(\\s*\"?[regsub -all {\W} $cell {\\&}]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $re $text m kw]} {
        # the search is by text: a cut file would pass for one without the cell
        set no [expr {[string length $text] - [string length [string map {\{ ""} $text]]}]
        set nc [expr {[string length $text] - [string length [string map {\} ""} $text]]}]
        if {$no != $nc || [string index [string trimright $text] end] ne "\}"} {
            lithe_error 5013 "Liberty $path: no cell $cell, and the file is cut: it ends inside a group ($no '\{', $nc '\}')"
        }
        return [memo_set $key {}]
    }
    set start [expr {[lindex $m 0] + 1}]
    # match braces from the opening one
    set depth 0
    set i [lindex $m 1]
    set n [string length $text]
    for {} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} break
        }
    }
    # the line of the text's first character (blank lines may come before
    # the cell's own)
    set line0 [expr {[regexp -all {\n} [string range $text 0 [expr {$start - 1}]]] + 1}]
    if {$depth} {
        set at [expr {$line0 + [regexp -all {\n} [string range $text $start [lindex $kw 0]]]}]
        lithe_error 5012 "Liberty $path line $at: cell $cell is cut: the file ends before the group's closing brace"
    }
    set items [parse [string range $text $start $i] $path $line0]
    return [memo_set $key [lindex [lindex $items 0] 1]]
}

proc lithe::liberty::slurp {path} {
    variable slurped
    set key [stamp $path]
    if {![info exists slurped] || [lindex $slurped 0] ne $key} {
        set f [open $path r]
        set slurped [list $key [read $f]]
        close $f
    }
    return [lindex $slurped 1]
}

# What a large file's reads are kept by: {path mtime size}, as the text
# slurp holds (5009 where the file cannot be read).
proc lithe::liberty::stamp {path} {
    if {![file readable $path]} {
        lithe_error 5009 "Liberty: cannot read $path"
    }
    return [list $path [file mtime $path] [file size $path]]
}

# The kit's header and cells are read again by every check and audit that
# compares against them: each parse kept by the file's stamp and the cell,
# a cell that is absent included; not that of a file changed in the last
# two seconds, whose mtime would not tell a second change of the same size.
proc lithe::liberty::memo_get {key var} {
    variable memo
    upvar 1 $var g
    if {![dict exists $memo $key]} { return 0 }
    set g [dict get $memo $key]
    return 1
}

proc lithe::liberty::memo_set {key g} {
    variable memo
    # a long run reads many of its own libraries: the memo starts again
    # rather than grow without end
    if {[dict size $memo] >= 256} { set memo {} }
    if {[lindex $key 1 1] < [clock seconds] - 2} { dict set memo $key $g }
    return $g
}

# --- units ------------------------------------------------------------------
# The library's time and capacitance units in SI: dict time (seconds per
# unit) cap (farads per unit), from time_unit ("1ns") and
# capacitive_load_unit (1, pf).  Error 5010/5011 naming the library.
proc lithe::liberty::units {lib where} {
    set u [attr $lib time_unit]
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $u -> n unit]} {
        lithe_error 5010 "Liberty $where: time_unit '$u' not understood"
    }
    set time [expr {$n * [dict get {ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    lassign [cattr $lib capacitive_load_unit] n unit
    set unit [string tolower $unit]
    if {![string is double -strict $n] || ![dict exists {ff 1 pf 1 nf 1} $unit]} {
        lithe_error 5011 "Liberty $where: capacitive_load_unit '$n $unit' not understood"
    }
    set cap [expr {$n * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} $unit]}]
    return [dict create time $time cap $cap]
}

# --- groups as data ---------------------------------------------------------
# Items as the reader makes them, so that written and read groups have one
# shape: {simple NAME VALUE} {complex NAME ARGS} {group GROUP}.
proc lithe::liberty::simple {name value} {
    return [list simple $name $value]
}

proc lithe::liberty::complex {name args} {
    return [list complex $name $args]
}

proc lithe::liberty::group_item {type gargs items} {
    return [list group [dict create type $type args $gargs items $items]]
}

# A table group: type (cell_rise ...), template name, indices and rows of
# values, numbers written with fmt_num.
proc lithe::liberty::table {type template index_1 index_2 rows} {
    set items [list [complex index_1 [fmt_list $index_1]]]
    if {[llength $index_2]} { lappend items [complex index_2 [fmt_list $index_2]] }
    lappend items [complex values {*}[lmap row $rows { fmt_list $row }]]
    return [group_item $type [list $template] $items]
}

# --- the emitter -------------------------------------------------------------
proc lithe::liberty::quote {v} {
    return "\"$v\""
}

proc lithe::liberty::fmt_num {v} {
    return [format %.10f $v]
}

proc lithe::liberty::fmt_list {vals} {
    set out {}
    foreach v $vals { lappend out [fmt_num $v] }
    return [join $out ", "]
}

# The one emitter of Liberty text: a group (as read or as built) with its
# items, four spaces per level.  Numbers bare, everything else quoted, as
# the kit writes them; a table's values one row per line.
proc lithe::liberty::emit_group {g indent} {
    set pad [string repeat " " $indent]
    set args {}
    foreach a [dict get $g args] { lappend args [emit_arg $a] }
    set out "$pad[dict get $g type] ([join $args {, }]) \{\n"
    foreach it [dict get $g items] {
        append out [emit_item $it [expr {$indent + 4}]]
    }
    append out "$pad\}\n"
    return $out
}

proc lithe::liberty::emit_arg {a} {
    if {[string is double -strict $a]} { return $a }
    return [quote $a]
}

proc lithe::liberty::emit_item {it indent} {
    set pad [string repeat " " $indent]
    switch -- [lindex $it 0] {
        simple {
            return "$pad[lindex $it 1] : [emit_arg [lindex $it 2]];\n"
        }
        complex {
            set args {}
            foreach a [lindex $it 2] { lappend args [emit_arg $a] }
            if {[lindex $it 1] eq "values" && [llength $args] > 1} {
                return "$pad[lindex $it 1]([join $args ", \\\n$pad    "]);\n"
            }
            return "$pad[lindex $it 1]([join $args {, }]);\n"
        }
        group {
            return [emit_group [lindex $it 1] $indent]
        }
    }
}
