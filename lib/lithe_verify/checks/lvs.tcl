# The netlists the other checks simulate: for each cell of the manifest
# the verifier's own extraction of the layout, LVS-checked against the
# kit's netlist, and the kit's netlist without parasitics (for the kit
# comparison); each the one the libraries came from (the manifest's hash);
# the models unchanged since characterisation.
package provide lithe_verify::check::lvs 0.1
package require lithe::extract
package require lithe::kit
package require lithe::work
package require lithe::hash
package require lithe_verify::registry
package require lithe_verify::fmt

namespace eval lithe_verify::check::lvs {
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register lvs {
    order 10
    title "Netlists (the verifier's own Magic extraction, Netgen LVS against the kit netlist)"
    prepare lithe_verify::check::lvs::prepare
    run lithe_verify::check::lvs::run
    figures lithe_verify::check::lvs::figures
    markdown lithe_verify::check::lvs::markdown
}

# V with, per cell, its netlist mode and the netlist and model include of
# that mode and of the plain netlist.
proc lithe_verify::check::lvs::prepare {V} {
    dict for {cellname c} [dict get $V manifest cells] {
        set mode [dict get $c netlist_mode]
        foreach m [lsort -unique [list $mode plain]] {
            set net [lithe::extract::netlist [dict get $V kit] $cellname $m]
            dict set V cells $cellname nets $m $net
            dict set V cells $cellname models $m [lithe::kit::model_include [dict get $V kit] [lithe::work::read_file [dict get $net netlist]]]
        }
        dict set V cells $cellname mode $mode
    }
    return $V
}

# -> lvs: cell -> {mode verdict pass}; netlists: cell -> {sha256 of the
# verifier's netlist, the manifest's, same}; models: {path unchanged}.
proc lithe_verify::check::lvs::run {V infos libs} {
    set lvs {}
    set netlists {}
    dict for {cellname c} [dict get $V manifest cells] {
        set mode [dict get $V cells $cellname mode]
        set net [dict get $V cells $cellname nets $mode]
        dict set lvs $cellname [list $mode [dict get $net lvs] \
            [expr {$mode eq "plain" || [string match "*match uniquely*" [dict get $net lvs]]}]]
        dict set netlists $cellname [list [dict get $net sha256] [dict get $c netlist_sha256] \
            [expr {[dict get $net sha256] eq [dict get $c netlist_sha256]}]]
    }
    set mk [dict get $V manifest kit]
    return [dict create lvs $lvs netlists $netlists \
        models [list [dict get $mk models] [expr {[lithe::hash::file [dict get $mk models]] eq [dict get $mk models_sha256]}]]]
}

proc lithe_verify::check::lvs::figures {R} {
    lassign [dict get $R models] path same
    set f [list [list "models [lithe::kit::shown_path $path] unchanged since characterisation" $same]]
    dict for {cell l} [dict get $R lvs] {
        lappend f [list "LVS $cell" [lindex $l 2]]
    }
    dict for {cell l} [dict get $R netlists] {
        lappend f [list "netlist $cell is the LVS-checked one" [lindex $l 2]]
    }
    return $f
}

proc lithe_verify::check::lvs::markdown {R libs} {
    lassign [dict get $R models] mpath msame
    set o "Models: `[lithe::kit::shown_path $mpath]`, [expr {$msame ? "unchanged since characterisation" : "**changed since characterisation**"}].\n\n"
    append o "| cell | netlist | LVS | the library's netlist is this one | verdict |\n|---|---|---|---|---|\n"
    dict for {cell l} [dict get $R lvs] {
        lassign $l mode res pass
        set same [lindex [dict get $R netlists $cell] 2]
        append o "| $cell | $mode | [expr {$res eq "" ? "-" : $res}] | [expr {$same ? "yes" : "no"}] | [ok [expr {$pass && $same}]] |\n"
    }
    return $o
}
