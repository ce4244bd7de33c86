# The libraries verify signs off, what a user takes: a copy of each
# library in DIR/signoff/ without the cells whose model misses an accuracy
# gate of the specification (signoff leave_out: the kit figures and the
# interpolation at unseen points) at any library of the run, every other
# byte as verified.  A cell left out is named in the report with its
# measured error; its own figures stay failures in the results, excused
# from the verdict only because it is not signed off.  Each signed-off
# library must hold a cell, read clean in OpenSTA and pass the lint.  When
# the sign-off fails, the driver withdraws the folder: nothing is signed
# off.
package provide lithe_verify::check::signoff 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::plant
package require lithe_verify::check::sta_read
package require lithe_verify::check::lint
package require lithe_verify::fmt

namespace eval lithe_verify::check::signoff {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register signoff {
    order 120
    title "Signed-off libraries"
    run lithe_verify::check::signoff::run
    figures lithe_verify::check::signoff::figures
    markdown lithe_verify::check::signoff::markdown
}

# The accuracy gates the libraries' judgements missed, from every check
# that gives misses: {left_out (cell -> {"GATE TEXT" ...}) excused (the
# failing figures of those cells)}.
proc lithe_verify::check::signoff::left_out {libs} {
    set gates $lithe_verify::gates::accuracy_gates
    set left {}
    set excused {}
    foreach name [lithe_verify::registry::with misses] {
        foreach m [lithe_verify::registry::call $name misses [dict create libs $libs]] {
            if {[dict get $m gate] ni $gates} {
                lithe_error 6030 "verify: check $name leaves [dict get $m cell] out for a miss of '[dict get $m gate]', which is not an accuracy gate of the specification ([join $gates {, }])"
            }
            dict lappend left [dict get $m cell] "[dict get $m gate] [dict get $m text]"
            lappend excused [dict get $m figure]
        }
    }
    return [list $left $excused]
}

proc lithe_verify::check::signoff::run {V infos libs} {
    lassign [left_out $libs] left excused
    set shown [file join [dict get $V dir] signoff]
    set dir [file normalize $shown]
    file delete -force $dir
    if {[catch {file mkdir $dir} msg]} {
        lithe_error 6031 "verify: cannot make the folder of the signed-off libraries $shown ($msg)"
    }
    set out {}
    foreach info $infos {
        set text [lithe::work::read_file [dict get $info path]]
        set cells [dict keys [dict get $info cells]]
        set kept [lmap c $cells { expr {[dict exists $left $c] ? [continue] : $c} }]
        set gone [lmap c $cells { expr {[dict exists $left $c] ? $c : [continue]} }]
        set new $text
        # the later group first: the earlier ones' ranges stay valid
        foreach r [lsort -integer -decreasing -index 0 [lmap c $gone { cell_range $text $c }]] {
            lassign $r a b
            set new [string replace $new $a $b ""]
        }
        if {[llength $gone]} {
            set new "/* Signed off by LITHE's verify; left out, their models missing an accuracy gate: [join $gone {, }] */\n$new"
        }
        set file [file tail [dict get $info path]]
        set path [file join $dir $file]
        lithe::work::write_atomic $path $new
        set same 1
        foreach c $kept {
            if {[string range $text {*}[cell_range $text $c]] ne [string range $new {*}[cell_range $new $c]]} { set same 0 }
        }
        set sta [lithe_verify::check::sta_read::read_lib $path]
        set lint [lithe_verify::check::lint::lint $path]
        lappend out [dict create name [dict get $info name] temp [dict get $info temp] file [file join $shown $file] \
            cells $kept left $gone same $same sta [dict get $sta ok] lint [expr {![llength [dict get $lint problems]]}]]
    }
    return [dict create signoff [dict create dir $shown left_out $left excused $excused libraries $out]]
}

# The range of a cell's group, from the start of its line to its closing
# brace and the line's end.
proc lithe_verify::check::signoff::cell_range {text cell} {
    set r [lithe_verify::plant::block $text [lithe_verify::plant::name_re cell $cell] 0 [string length $text]]
    if {$r eq {}} { lithe_error 6032 "verify: no cell group $cell in a library that holds it" }
    lassign $r a b
    set a [expr {[string last \n $text $a] + 1}]
    if {[string index $text $b+1] eq "\n"} { incr b }
    return [list $a $b]
}

proc lithe_verify::check::signoff::figures {R} {
    set f {}
    foreach l [dict get $R signoff libraries] {
        set n "signed-off [dict get $l name]"
        lappend f [list "$n holds a cell" [expr {[llength [dict get $l cells]] > 0}]] \
            [list "$n: every cell as verified" [dict get $l same]] \
            [list "$n: OpenSTA reads it" [dict get $l sta]] \
            [list "$n: lint" [dict get $l lint]]
    }
    return $f
}

proc lithe_verify::check::signoff::markdown {R libs} {
    set s [dict get $R signoff]
    set o "The libraries a user takes, in `[dict get $s dir]`: each library as verified, less every cell whose model misses an accuracy gate of the specification (the kit figures on the library's own netlist, OpenSTA's interpolation at points the tables never saw) in any library of the run. Every other figure must pass for anything to be signed off. A cell left out stays characterised and verified here, its errors measured; it is signed off when it passes.\n\n"
    if {[dict exists $s withdrawn]} {
        append o "**Nothing is signed off**: the sign-off failed (figures marked FAIL), and the folder was removed.\n\n"
    }
    append o "| temperature | library | cells signed off | left out | every cell as verified | OpenSTA reads it | lint | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach l [lsort -real -index 3 [lmap l [dict get $s libraries] { list $l [dict get $l name] [dict get $l file] [dict get $l temp] }]] {
        set l [lindex $l 0]
        set pass [expr {[llength [dict get $l cells]] && [dict get $l same] && [dict get $l sta] && [dict get $l lint]}]
        append o "| [format %g [dict get $l temp]] C | `[dict get $l file]` | [llength [dict get $l cells]] | [expr {[llength [dict get $l left]] ? [join [dict get $l left] {, }] : "none"}] | [expr {[dict get $l same] ? "yes" : "no"}] | [expr {[dict get $l sta] ? "yes" : "no"}] | [expr {[dict get $l lint] ? "yes" : "no"}] | [ok $pass] |\n"
    }
    if {[dict size [dict get $s left_out]]} {
        append o "\nLeft out, each with the accuracy gates its model misses (figure id, measured error, arc or pin, table, temperature):\n\n"
        dict for {cell why} [dict get $s left_out] {
            append o "- $cell: [join $why {; }]\n"
        }
    }
    return $o
}
