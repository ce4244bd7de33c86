# The manifest write_liberty writes beside the libraries (kit, models,
# netlist mode, simulator options, the libraries and their conditions):
# all the verifier takes from the run besides the libraries themselves.
package provide lithe_verify::manifest 0.1
package require lithe::cmdargs
package require lithe::work

namespace eval lithe_verify::manifest {
    namespace import ::lithe::cmdargs::lithe_error
}

proc lithe_verify::manifest::read {dir} {
    set p [file join $dir manifest.dict]
    if {![file readable $p]} {
        lithe_error 6021 "verify: no manifest in $dir ($p): write_liberty writes one beside the libraries"
    }
    set m {}
    set n 0
    foreach line [split [lithe::work::read_file $p] \n] {
        incr n
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        # a line cut short leaves a brace open or a key without its value
        if {[catch {llength $line} len] || $len != 2} {
            lithe_error 6022 "verify: manifest $p line $n: '[string range $line 0 80]' is not a key and a value"
        }
        dict set m {*}$line
    }
    foreach k {format kit options libraries cells} {
        if {![dict exists $m $k]} { lithe_error 6023 "verify: manifest $p lacks '$k'" }
    }
    if {[dict get $m format] ne "lithe-manifest-1"} {
        lithe_error 6024 "verify: manifest $p is of format '[dict get $m format]', not lithe-manifest-1"
    }
    # the records the verifier reads: each a dict with its keys
    foreach {k need} {kit {name corner vdd models models_sha256} libraries {} cells {} options {}} {
        set v [dict get $m $k]
        if {[catch {dict size $v}] || [lmap x $need { expr {[dict exists $v $x] ? [continue] : $x} }] ne {}} {
            lithe_error 6026 "verify: manifest $p: '$k' is not a dict[expr {[llength $need] ? " of [join $need {, }]" : " of keys and values"}]"
        }
    }
    dict for {file cond} [dict get $m libraries] {
        if {[catch {dict size $cond}] || ![dict exists $cond corner] || ![dict exists $cond vdd] || ![dict exists $cond temp]} {
            lithe_error 6027 "verify: manifest $p: library $file has no condition {corner vdd temp}"
        }
    }
    dict for {cell c} [dict get $m cells] {
        if {[catch {dict size $c}] || ![dict exists $c netlist_mode] || ![dict exists $c netlist_sha256]} {
            lithe_error 6028 "verify: manifest $p: cell $cell has no netlist_mode and netlist_sha256"
        }
    }
    return $m
}

# The decks' .option line from the manifest's simulator options.
proc lithe_verify::manifest::option_line {options} {
    set out {noinit}
    dict for {k v} $options { lappend out "$k=$v" }
    return [join $out]
}
