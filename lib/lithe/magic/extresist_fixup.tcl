# Run inside Magic (8.3) between `extresist all` and `ext2spice extresist
# on`: puts the capacitance of the resistance file CELL.res.ext right
# before ext2spice reads it.
#  - extresist adds every coupling capacitance of a net once more to its
#    resistor nodes, as capacitance to substrate, while ext2spice still
#    writes the net's own substrate and coupling capacitances: counted
#    twice.  Every rnode capacitance is set to 0.
#  - a net none of whose resistor nodes keeps its name (an internal net
#    with no label) gets a killnode line, and ext2spice then drops all of
#    that net's capacitance.  The rnode with the largest capacitance takes
#    the net's name and the killnode line goes, so that the net's
#    capacitance from the .ext lands there.
# After it, shorting every resistor of the netlist gives the C-only
# netlist's capacitors exactly.  An internal net none of whose nodes can be
# found makes Magic exit with status 3.
proc lithe_extresist_fixup {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    set killed {}
    set caps {}
    foreach l $lines {
        if {[regexp {^killnode\s+"([^"]*)"} $l -> n]} { lappend killed $n }
        if {[regexp {^rnode\s+"([^"]*)"\s+\S+\s+(\S+)} $l -> n c]} { dict set caps $n $c }
    }
    set map {}
    foreach n $killed {
        set base [string trimright $n #]
        set best ""
        set bc -1
        foreach r [lsort [dict keys $caps]] {
            if {[string first "$base." $r] == 0
                && [regexp {^\.[tn][0-9]+$} [string range $r [string length $base] end]]} {
                set c [dict get $caps $r]
                if {$c > $bc} { set best $r; set bc $c }
            }
        }
        if {$best eq ""} {
            puts stderr "extresist fixup: no resistor node for the net $n in $path"
            exit 3
        }
        lappend map "\"$best\"" "\"$n\""
    }
    set out {}
    foreach l $lines {
        if {[regexp {^killnode\s} $l]} continue
        set l [string map $map $l]
        regsub {^(rnode\s+"[^"]*"\s+\S+\s+)\S+} $l {\10} l
        lappend out $l
    }
    set f [open $path w]
    puts $f [join $out \n]
    close $f
}
