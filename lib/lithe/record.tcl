# The run record, manifest.dict beside a run's libraries: everything a
# result depends on, so that a run folder can be verified or diffed
# without the process that made it.  One module writes, reads and
# validates it.  A Tcl dict, one key per line, in this order:
#   format       lithe-run-record-2
#   kit          {name corner vdd models models_sha256 header_lib
#                header_sha256}: the kit, its model library and corner
#                (the .lib section), the Liberty the header came from
#   options      the user's simulator options {name value ...}
#   model_files  {path sha256 ...}: every file the corner's section of the
#                model library reads, as the decks' model includes list
#                them (paths under $PDK_ROOT written from there)
#   simulator    the ngspice version every cache key carries
#   option_line  the .option line of every deck
#   recipe       {name value ...}: every constant that shapes a deck or a
#                criterion, read from the variable that defines it
#                (lithe::recipe)
#   libraries    {file {corner vdd temp} ...}
#   cells        cell -> {netlist_mode netlist netlist_sha256 grid arcs}:
#                arcs every arc of the definition with the tables written
#                for it, {related_pin pin timing_type when tables
#                {quantity {rows columns} ...}}; grid the cell's indices
#   decks        cell -> condition key -> procedure -> {{id key hit} ...}:
#                the decks that made the cell's tables at that condition,
#                each by its cache key, hit 1 where it came from the cache
package provide lithe::record 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::hash
package require lithe::kit

namespace eval lithe::record {
    namespace import ::lithe::cmdargs::lithe_error
    variable format lithe-run-record-2
    variable name manifest.dict
    variable order {format kit options model_files simulator option_line recipe libraries cells decks}
}

# The files a model include was cut from, with their sha256, as its header
# lists them (lithe::kit::trim): {path sha256 ...}.
proc lithe::record::model_files {include} {
    set out {}
    foreach line [split [lithe::work::read_file $include] \n] {
        if {[regexp {^\* source sha256 (\S+) (.+)$} $line -> sha path]} {
            lappend out [lithe::kit::shown_path $path] $sha
        } elseif {![string match "\\**" $line]} {
            break
        }
    }
    return $out
}

# The record's text from its fields (a dict holding every key of order).
proc lithe::record::text {fields} {
    variable order
    set out "# LITHE run record: what the run's libraries were made from\n"
    foreach k $order {
        append out [list $k [dict get $fields $k]] \n
    }
    return $out
}

# The run record of dir, read and validated; who names the command that
# reads it in messages.  A record that is missing (6021), has a line that
# is not a key and a value (6022), lacks a key (6023), is of another format
# (6024) or holds a field that is not what its readers read (6026-6028) is
# an error naming the file.
proc lithe::record::read {dir {who verify}} {
    variable format
    variable name
    variable order
    set p [file join $dir $name]
    if {![file readable $p]} {
        lithe_error 6021 "$who: no manifest in $dir ($p): write_liberty writes one beside the libraries"
    }
    set m {}
    set n 0
    foreach line [split [lithe::work::read_file $p] \n] {
        incr n
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        # a line cut short leaves a brace open or a key without its value
        if {[catch {llength $line} len] || $len != 2} {
            lithe_error 6022 "$who: manifest $p line $n: '[string range $line 0 80]' is not a key and a value"
        }
        dict set m {*}$line
    }
    foreach k $order {
        if {![dict exists $m $k]} { lithe_error 6023 "$who: manifest $p lacks '$k'" }
    }
    if {[dict get $m format] ne $format} {
        lithe_error 6024 "$who: manifest $p is of format '[dict get $m format]', not $format"
    }
    # the records its readers read: each a dict with its keys
    foreach {k need} {kit {name corner vdd models models_sha256} libraries {} cells {} options {}
                      model_files {} recipe {} decks {}} {
        set v [dict get $m $k]
        if {[catch {dict size $v}] || [lmap x $need { expr {[dict exists $v $x] ? [continue] : $x} }] ne {}} {
            lithe_error 6026 "$who: manifest $p: '$k' is not a dict[expr {[llength $need] ? " of [join $need {, }]" : " of keys and values"}]"
        }
    }
    dict for {file cond} [dict get $m libraries] {
        if {[catch {dict size $cond}] || ![dict exists $cond corner] || ![dict exists $cond vdd] || ![dict exists $cond temp]} {
            lithe_error 6027 "$who: manifest $p: library $file has no condition {corner vdd temp}"
        }
    }
    dict for {cell c} [dict get $m cells] {
        if {[catch {dict size $c}] || ![dict exists $c netlist_mode] || ![dict exists $c netlist_sha256]} {
            lithe_error 6028 "$who: manifest $p: cell $cell has no netlist_mode and netlist_sha256"
        }
    }
    return $m
}

# The decks' .option line from a record's simulator options.
proc lithe::record::option_line {options} {
    set out {noinit}
    dict for {k v} $options { lappend out "$k=$v" }
    return [join $out]
}
