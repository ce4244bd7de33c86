# Netlists of a kit cell for simulation: the layout extracted by Magic, with
# its parasitic capacitances (extracted) or with its capacitances and its
# wiring's resistance (rc), each checked by Netgen LVS against the kit's
# transistor netlist; or the kit's own netlist as shipped (plain).  The
# subckt is renamed (CELL__ext, CELL__rc, CELL__plain) so none can clash
# with the kit's name in a deck.  All outputs go to run folders outside the
# repository.
package provide lithe::extract 0.1
package require lithe::cmdargs
package require lithe::hash
package require lithe::work
package require lithe::kit
package require lithe::tool
package require lithe::recipe

namespace eval lithe::extract {
    namespace import ::lithe::cmdargs::lithe_error
    # Bump when the Magic/Netgen recipe or the canonical form changes, so
    # that cached extractions made the old way are redone.
    variable recipe 2
    variable fixup [file join [file dirname [file normalize [info script]]] magic extresist_fixup.tcl]
    # The resistance of the rc netlist is the wiring's: poly, local
    # interconnect, metal and their vias.  The diffusion and its contacts
    # carry none: the sky130 models put a source and drain resistance on
    # every device (nrs, nrd times rsh, fitted on measured transistors with
    # their contacts), which Magic's diffusion and contact resistance would
    # count a second time.  The wells carry none either: a cell's wells are
    # tied by tap cells outside it, not at its labels.  The lines of the
    # kit's Magic tech file set to 1 mOhm for the rc extraction:
    variable device_resist {
        {resist\s+\(\*ndiff,nsd\)/active}
        {resist\s+\(\*pdiff,\*psd\)/active}
        {resist\s+\(\*mvndiff,mvnsd\)/active}
        {resist\s+\(\*mvpdiff,\*mvpsd\)/active}
        {contact\s+ndc,nsc}
        {contact\s+ndic,ndilvtc,nndic}
        {contact\s+pdc,psc}
        {contact\s+pdic,pdilvtc,pdihvtc}
        {contact\s+mvndc,mvnsc,mvndic}
        {contact\s+mvpdc,mvpsc,mvpdic}
    }
    namespace export extracted plain subckt_ports
}
lithe::recipe::declare lithe::extract {recipe device_resist}

# Port names of subckt NAME in a SPICE file, in order ('+' lines joined).
proc lithe::extract::subckt_ports {path name} {
    set block [subckt_text [lithe::work::read_file $path] $name]
    if {$block eq ""} {
        lithe_error 3004 "subckt $name not found in $path"
    }
    set head ""
    foreach line [split $block \n] {
        set t [string trim $line]
        if {$head eq ""} {
            set head $t
        } elseif {[string index $t 0] eq "+"} {
            append head " " [string range $t 1 end]
        } else {
            break
        }
    }
    set ports {}
    foreach w [lrange [regexp -all -inline {\S+} $head] 2 end] {
        # parameters (name=value) are not ports
        if {[string first = $w] >= 0 || [string equal -nocase $w params:]} break
        lappend ports $w
    }
    return $ports
}

# The lines from '.subckt NAME' to its '.ends', or "".
proc lithe::extract::subckt_text {text name} {
    set out {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $w 1] $name]} {
                set inside 1
                lappend out $line
            }
            continue
        }
        lappend out $line
        if {$first eq ".ends"} {
            return "[join $out \n]\n"
        }
    }
    return ""
}

# Rename the subckt on its .subckt line (and a named .ends).
proc lithe::extract::rename_subckt {block old new} {
    set out {}
    foreach line [split [string trimright $block \n] \n] {
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first in {.subckt .ends} && [string equal -nocase [lindex $w 1] $old]} {
            set line [join [lreplace $w 1 1 $new] " "]
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}

# Canonical form of Magic's netlist: C lines come out in a different order
# each run, so their nodes and the lines are sorted and renumbered; the
# output text then depends on the layout only (it feeds cache keys).
proc lithe::extract::canonical {block} {
    set caps {}
    set out {}
    foreach line [split [string trimright $block \n] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $w 0]] && [llength $w] == 4} {
            lappend caps [list {*}[lsort [lrange $w 1 2]] [lindex $w 3]]
            continue
        }
        if {[string tolower [lindex $w 0]] eq ".ends"} {
            set i 0
            foreach c [lsort -dictionary $caps] {
                lappend out "C$i [join $c " "]"
                incr i
            }
        }
        lappend out $line
    }
    return [merge_parallel "[join $out \n]\n"]
}

# Devices that are the same in every respect but their name (the fingers
# of a wide transistor: the same terminals in the same order, the same
# model and geometry) stand in parallel and are one device with m=N, which
# gives the same currents and charges: isobufsrc_8's 36 transistors are 16,
# its decks 2.4 times faster, every measure the same to the 7 digits ngspice
# prints (150 C, 1.5 ns input, every load).  A device that already has an
# m is left as it is.
proc lithe::extract::merge_parallel {block} {
    set out {}
    # device text without its name -> {name count}; line number -> device
    set devices {}
    set at {}
    foreach line [split [string trimright $block \n] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && ![regexp -nocase {(^|\s)m=} $line]} {
            set body [join [lrange $w 1 end] " "]
            if {[dict exists $devices $body]} {
                lassign [dict get $devices $body] name n
                dict set devices $body [list $name [incr n]]
            } else {
                dict set devices $body [list [lindex $w 0] 1]
                # its line, written once the count is known
                dict set at [llength $out] $body
                lappend out ""
            }
            continue
        }
        lappend out $line
    }
    dict for {k body} $at {
        lassign [dict get $devices $body] name n
        lset out $k "$name $body[expr {$n > 1 ? " m=$n" : ""}]"
    }
    return "[join $out \n]\n"
}

proc lithe::extract::kit_netlist {kit} {
    return [file join [lithe::kit::stdlib_dir $kit] spice [dict get $kit stdlib].spice]
}

# The kit's subckt block for CELL: error 3010 when the kit netlist cannot be
# read, 3011 when the file ends inside the subckt, 3006 when it has none.
proc lithe::extract::kit_subckt {kit cell} {
    set spice [kit_netlist_readable $kit]
    set text [lithe::work::read_file $spice]
    set block [subckt_text $text $cell]
    if {$block eq ""} {
        set n 0
        foreach line [split $text \n] {
            incr n
            set w [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} {
                lithe_error 3011 "kit netlist $spice line $n: subckt $cell has no .ends: the file is cut inside it"
            }
        }
        lithe_error 3006 "cell $cell has no subckt in the kit netlist $spice"
    }
    return $block
}

# The kit's netlist, there to be read (error 3010).
proc lithe::extract::kit_netlist_readable {kit} {
    set spice [kit_netlist $kit]
    if {![file isfile $spice] || ![file readable $spice]} {
        lithe_error 3010 "the kit netlist $spice cannot be read"
    }
    return $spice
}

# Write a file only when its text changes, so mtimes (and hash memos) of
# unchanged outputs stay put.
proc lithe::extract::write_if_changed {path text} {
    if {[file exists $path] && [lithe::work::read_file $path] eq $text} return
    lithe::work::write_atomic $path $text
}

proc lithe::extract::plain {kit cell} {
    set dir [lithe::work::dir run plain $cell]
    set subckt ${cell}__plain
    set path [file join $dir $subckt.spice]
    set text "* $cell from the kit netlist [file tail [kit_netlist $kit]], identical devices in parallel as one with m=N, renamed $subckt\n"
    append text [merge_parallel [rename_subckt [kit_subckt $kit $cell] $cell $subckt]]
    write_if_changed $path $text
    return [dict create netlist $path subckt $subckt \
        ports [subckt_ports $path $subckt] lvs_report "" lvs "" run_dir $dir]
}

# Input hashes that decide whether a cached extraction is still valid.
proc lithe::extract::stamp {kit mag} {
    variable recipe
    return [list recipe $recipe \
        mag [lithe::hash::file $mag] \
        magicrc [lithe::hash::file [dict get $kit magicrc]] \
        spice [lithe::hash::file [kit_netlist_readable $kit]] \
        netgen [lithe::hash::file [dict get $kit netgen]]]
}

# The kit's Magic tech file with the devices' own resistance taken out
# (device_resist), written once per source text into the run folder; its
# header names the file it was made from and that file's sha256.
proc lithe::extract::wire_tech {kit} {
    variable device_resist
    set src [dict get $kit magictech]
    set out {}
    set hits 0
    foreach line [split [lithe::work::read_file $src] \n] {
        foreach re $device_resist {
            if {[regexp "^\\s*$re\\s+\\d+(\\s.*)?$" $line]} {
                regsub {^(\s*\S+\s+\S+\s+)\d+} $line {\11} line
                incr hits
                break
            }
        }
        lappend out $line
    }
    if {$hits < [llength $device_resist]} {
        lithe_error 3008 "Magic tech file $src: only $hits of the [llength $device_resist] diffusion and diffusion-contact resistances found; the rc extraction cannot take the devices' own resistance out"
    }
    set text "# [file tail $src] ([lithe::hash::file $src]) with the diffusion and\n# diffusion-contact resistance at 1 mOhm: the models carry it\n[join $out \n]"
    set path [file join [lithe::work::dir run rc_tech] [file tail $src]]
    write_if_changed $path $text
    return $path
}

# Magic's netlist of CELL, checked by Netgen against the kit's netlist:
# variant c (capacitance only) or rc (and the wiring's resistance, from
# extresist on a tech file without the devices' own resistance).
proc lithe::extract::extracted {kit cell {variant c}} {
    variable fixup
    set mag [file join [lithe::kit::stdlib_dir $kit] mag $cell.mag]
    if {![file exists $mag]} {
        lithe_error 3003 "no layout for cell $cell: $mag is missing"
    }
    set dir [lithe::work::dir run [expr {$variant eq "rc" ? "extract_rc" : "extract"}] $cell]
    set subckt ${cell}__[expr {$variant eq "rc" ? "rc" : "ext"}]
    set netlist [file join $dir $subckt.spice]
    set report [file join $dir lvs.txt]
    set stampfile [file join $dir stamp]
    set result [dict create netlist $netlist subckt $subckt ports {} \
        lvs_report $report lvs "Circuits match uniquely." run_dir $dir]

    # Reuse when the inputs are unchanged and the outputs are intact.
    set want [stamp $kit $mag]
    if {$variant eq "rc"} {
        set tech [wire_tech $kit]
        lappend want tech [lithe::hash::file $tech] fixup [lithe::hash::file $fixup]
    }
    # (another job sharing the work folder may be writing it: unread, stale)
    if {[file exists $stampfile] && [file exists $netlist] && [file exists $report]
            && ![catch {lithe::work::read_file $stampfile} have]} {
        if {[dict exists $have inputs] && [dict get $have inputs] eq $want
            && [dict get $have netlist] eq [lithe::hash::file $netlist]} {
            dict set result ports [subckt_ports $netlist $subckt]
            return $result
        }
    }
    file delete $stampfile

    # Magic and Netgen run in a folder of this process's own, whose files
    # then replace the cell folder's, each whole: two jobs sharing the work
    # folder may extract one cell at once (Magic writes CELL.ext where it
    # runs).  The messages name the files where they end up.
    set own [file join $dir p[pid]]
    file delete -force $own
    file mkdir $own
    try {
        set text [extract_in $kit $cell $variant $mag $dir $own $want]
    } finally {
        foreach f [glob -nocomplain -directory $own -types f *] {
            file rename -force $f [file join $dir [file tail $f]]
        }
        file delete -force $own
    }
    write_if_changed $netlist $text
    lithe::work::write_atomic $stampfile \
        [list inputs $want netlist [lithe::hash::file $netlist]]\n
    dict set result ports [subckt_ports $netlist $subckt]
    return $result
}

# Magic's extraction and Netgen's LVS of a cell in folder own: -> the
# netlist's text.  Files left in own are the cell folder's (dir) after.
proc lithe::extract::extract_in {kit cell variant mag dir own want} {
    variable fixup
    set subckt ${cell}__[expr {$variant eq "rc" ? "rc" : "ext"}]
    # Magic: lvs-mode netlist first; then the simulation one.  'ext2spice lvs'
    # resets cthresh, so it must come before the simulation settings.
    set lvs_raw [file join $own lvs.spice]
    set sim_raw [file join $own sim.spice]
    set script [file join $own extract.tcl]
    set log [file join $dir magic.log]
    set lines [list [list cd $own]]
    if {$variant eq "rc"} {
        set tech [wire_tech $kit]
        # the magicrc's set-up after its own tech load
        lappend lines [list tech load $tech] "scalegrid 1 2" "snap lambda"
    }
    lappend lines [list load $mag] \
        "select top cell" \
        "extract do local" \
        "extract all" \
        "ext2spice lvs" \
        [list ext2spice -o $lvs_raw] \
        "ext2spice format ngspice" \
        "ext2spice scale off" \
        "ext2spice cthresh 0" \
        "ext2spice rthresh 0" \
        "ext2spice subcircuit top on"
    if {$variant eq "rc"} {
        foreach w [bulk_nets $kit $cell] { lappend lines [list extresist ignore $w] }
        lappend lines "extresist all" [list source $fixup] [list lithe_extresist_fixup $cell.res.ext] \
            "ext2spice extresist on"
    }
    lappend lines [list ext2spice -o $sim_raw] "quit -noprompt"
    lithe::work::write_atomic $script [join $lines \n]\n
    set margs [list -dnull -noconsole -rcfile [dict get $kit magicrc] [file join $dir extract.tcl]]
    set code [lithe::tool::run magic [lreplace $margs end end $script] [file join $own magic.log]]
    if {$code || ![file exists $lvs_raw] || ![file exists $sim_raw]} {
        file delete $lvs_raw $sim_raw
        lithe_error 3001 "Magic failed to extract $cell (exit $code): magic [join $margs " "] (log $log)"
    }
    set block [subckt_text [lithe::work::read_file $sim_raw] $cell]
    if {$block eq ""} {
        file delete $lvs_raw $sim_raw
        lithe_error 3005 "Magic's netlist for $cell has no subckt $cell (log $log)"
    }

    # Netgen against the kit's subckt alone: reading the whole kit netlist
    # costs ~0.5 s, the one subckt ~0.03 s.
    set ref [file join $dir ref.spice]
    write_if_changed $ref [kit_subckt $kit $cell]
    set report [file join $dir lvs.txt]
    set own_report [file join $own lvs.txt]
    file delete $report
    set nlog [file join $dir netgen.log]
    try {
        set code [lithe::tool::run netgen [list -batch lvs "$lvs_raw $cell" "$ref $cell" \
            [dict get $kit netgen] $own_report] [file join $own netgen.log]]
    } on error {msg opts} {
        # no Netgen to run (6102, 6104): Magic's outputs of this run go too
        file delete $lvs_raw $sim_raw
        return -options $opts $msg
    }
    # Netgen exits 0 even when its lvs command fails: a report without its
    # final result is a failed run, not a mismatch
    set rtext [expr {[file exists $own_report] ? [lithe::work::read_file $own_report] : ""}]
    if {$code || ![regexp {Final result:} $rtext]} {
        file delete $sim_raw
        set why [expr {$code ? "exit $code" : [file exists $own_report] ? "its report $report has no final result" : "no report $report"}]
        lithe_error 3009 "Netgen failed on the LVS of cell $cell ($why; log $nlog)"
    }
    # devices of other sizes match uniquely by topology, with property errors
    if {![regexp {Final result:\s*Circuits match uniquely\.} $rtext] || [regexp {Property errors were found} $rtext]} {
        file delete $sim_raw
        lithe_error 3002 "LVS of cell $cell: layout does not match the kit netlist (report $report)"
    }

    set text "* $cell extracted by Magic from [file tail $mag] (sha256 [dict get $want mag]);\n"
    if {$variant eq "rc"} {
        append text "* C (cthresh 0) and the wiring's R (extresist; no diffusion, contact or well R), C lines sorted; renamed $subckt\n"
    } else {
        append text "* C only (cthresh 0, no R), C lines sorted, identical devices in parallel as one with m=N; renamed $subckt\n"
    }
    append text [canonical [rename_subckt $block $cell $subckt]]
    file delete $sim_raw
    return $text
}

# The nets of a kit cell that are a device's bulk (the wells).
proc lithe::extract::bulk_nets {kit cell} {
    set out {}
    foreach line [split [kit_subckt $kit $cell] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6} {
            set b [lindex $w 4]
            if {$b ni $out} { lappend out $b }
        }
    }
    return $out
}

# The netlist a cell is simulated with, by mode: extracted (Magic, C only,
# LVS checked by Netgen), rc (Magic, C and the wiring's R, LVS checked) or
# plain (the kit's netlist as shipped).  Adds mode and the netlist's
# sha256, which the manifest records.
proc lithe::extract::netlist {kit cell mode} {
    switch -- $mode {
        extracted { set net [extracted $kit $cell] }
        rc { set net [extracted $kit $cell rc] }
        plain { set net [plain $kit $cell] }
        default { lithe_error 3007 "netlist mode '$mode' of cell $cell is none of extracted, rc and plain" }
    }
    dict set net mode $mode
    dict set net sha256 [lithe::hash::file [dict get $net netlist]]
    return $net
}
