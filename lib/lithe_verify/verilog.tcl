# A reader of structural gate-level Verilog, as the test cases' designs are
# written: modules of input, output and wire declarations and cell
# instances with named connections, a connection being a net or a constant
# 1'b0 / 1'b1.  Enough for the monitor's path decks, written from the
# design itself rather than from what OpenSTA makes of it.  Anything else
# in a module is an error naming the file and line.
package provide lithe_verify::verilog 0.1
package require lithe::cmdargs
package require lithe::work

namespace eval lithe_verify::verilog {
    namespace import ::lithe::cmdargs::lithe_error
}

# The statements of a Verilog text, comments removed: {line text} each, a
# statement ending at ";" or at the keyword endmodule.
proc lithe_verify::verilog::statements {text} {
    # comments out, newlines kept so that lines still count
    set text [regsub -all {//[^\n]*} $text ""]
    while {[regexp -indices {/\*.*?\*/} $text r]} {
        set c [string range $text {*}$r]
        set text [string replace $text {*}$r [regsub -all {[^\n]} $c " "]]
    }
    set out {}
    set line 1
    set start_line 1
    set cur ""
    foreach ch [split $text ""] {
        if {$ch eq "\n"} { incr line }
        if {[string trim $cur] eq "" && ![string is space $ch]} { set start_line $line }
        if {$ch eq ";"} {
            lappend out [list $start_line [string trim $cur]]
            set cur ""
            continue
        }
        append cur $ch
        if {[regexp {(^|\s)endmodule$} [string trim $cur]]} {
            set s [string trim $cur]
            set head [string trim [string range $s 0 end-9]]
            if {$head ne ""} { lappend out [list $start_line $head] }
            lappend out [list $line endmodule]
            set cur ""
        }
    }
    if {[string trim $cur] ne ""} { lappend out [list $start_line [string trim $cur]] }
    return $out
}

# path -> dict module -> {ports {name dir ...} wires {...} insts {{name
# cell conns {pin net ...} line N} ...} line N}; a constant connection is
# the net 1'b0 or 1'b1.
proc lithe_verify::verilog::read {path} {
    if {![file readable $path]} {
        lithe_error 6801 "verilog: $path is not readable"
    }
    set id {[A-Za-z_][A-Za-z0-9_$]*}
    set mods {}
    set cur ""
    foreach st [statements [lithe::work::read_file $path]] {
        lassign $st line s
        set s [regsub -all {\s+} $s " "]
        if {$cur eq ""} {
            if {![regexp "^module ($id) ?\\((.*)\\)\$" $s -> name plist]} {
                lithe_error 6802 "verilog: $path line $line: '[string range $s 0 60]' where a module should start"
            }
            if {[dict exists $mods $name]} {
                lithe_error 6803 "verilog: $path line $line: module $name is defined twice"
            }
            set cur $name
            set order [lmap p [split $plist ,] { string trim $p }]
            dict set mods $cur [dict create ports {} order $order wires {} insts {} line $line]
            continue
        }
        if {$s eq "endmodule"} {
            foreach p [dict get $mods $cur order] {
                if {![dict exists $mods $cur ports $p]} {
                    lithe_error 6804 "verilog: $path module $cur: port $p has no input or output declaration"
                }
            }
            set cur ""
            continue
        }
        if {[regexp {^(input|output|wire) (.*)$} $s -> kind names]} {
            foreach n [split $names ,] {
                set n [string trim $n]
                if {![regexp "^$id\$" $n]} {
                    lithe_error 6805 "verilog: $path line $line: '$n' in a $kind declaration is not a plain net name (no buses here)"
                }
                if {$kind eq "wire"} {
                    dict set mods $cur wires $n 1
                } else {
                    if {$n ni [dict get $mods $cur order]} {
                        lithe_error 6806 "verilog: $path line $line: $kind $n is not in module $cur's port list"
                    }
                    dict set mods $cur ports $n $kind
                }
            }
            continue
        }
        if {![regexp "^($id) ($id) ?\\((.*)\\)\$" $s -> cell inst body]} {
            lithe_error 6807 "verilog: $path line $line: '[string range $s 0 60]' is not a declaration or a cell instance with named connections"
        }
        set conns {}
        foreach c [split $body ,] {
            set c [string trim $c]
            if {![regexp "^\\.($id) ?\\( ?($id|1'b0|1'b1) ?\\)\$" $c -> pin net]} {
                lithe_error 6808 "verilog: $path line $line: instance $inst: connection '$c' is not .PIN(net) with a net or 1'b0/1'b1"
            }
            if {[dict exists $conns $pin]} {
                lithe_error 6809 "verilog: $path line $line: instance $inst connects pin $pin twice"
            }
            dict set conns $pin $net
        }
        foreach i [dict get $mods $cur insts] {
            if {[dict get $i name] eq $inst} {
                lithe_error 6810 "verilog: $path line $line: instance $inst is defined twice in module $cur"
            }
        }
        dict set mods $cur insts [concat [dict get $mods $cur insts] \
            [list [dict create name $inst cell $cell conns $conns line $line]]]
    }
    if {$cur ne ""} {
        lithe_error 6811 "verilog: $path: module $cur has no endmodule"
    }
    # every net an instance names is declared
    dict for {m M} $mods {
        foreach i [dict get $M insts] {
            dict for {pin net} [dict get $i conns] {
                if {$net in {1'b0 1'b1}} continue
                if {![dict exists $M ports $net] && ![dict exists $M wires $net]} {
                    lithe_error 6812 "verilog: $path line [dict get $i line]: instance [dict get $i name] pin $pin: net $net is not declared in module $m"
                }
            }
        }
    }
    return $mods
}
