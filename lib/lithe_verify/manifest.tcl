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
    foreach line [split [lithe::work::read_file $p] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[catch {lassign $line k v; dict set m $k $v}]} {
            lithe_error 6022 "verify: manifest $p: line '$line' is not a key and a value"
        }
    }
    foreach k {format kit options libraries cells} {
        if {![dict exists $m $k]} { lithe_error 6023 "verify: manifest $p lacks '$k'" }
    }
    if {[dict get $m format] ne "lithe-manifest-1"} {
        lithe_error 6024 "verify: manifest $p is of format '[dict get $m format]', not lithe-manifest-1"
    }
    return $m
}

# The decks' .option line from the manifest's simulator options.
proc lithe_verify::manifest::option_line {options} {
    set out {noinit}
    dict for {k v} $options { lappend out "$k=$v" }
    return [join $out]
}
