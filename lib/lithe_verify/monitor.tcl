# Monitor versus path (report_monitor): a ring oscillator, the guardband
# monitor users build, against two timed paths, at transistor level and in
# OpenSTA with the run's libraries, at every temperature of the run.
#   - the ring's period, stage delay and its rise and fall stage delays;
#   - each path's transistor-level delay per input edge, OpenSTA's from the
#     library at that temperature (the signed-off one where it holds every
#     cell of the path, else the job's as characterised, said beside every
#     figure it enters) and its error: the gate path_delay;
#   - the growth from growth_from to every temperature up to growth_to of
#     the ring and of each path and edge, and where the ring under- or
#     over-predicts a path's growth;
#   - the kit's own libraries at its temperatures timed on the same paths,
#     beside (not judged).
# Reads the run's manifest, libraries and the design files alone; the decks
# are lithe_verify::monitor_decks', OpenSTA's figures lithe_verify::sta_path's.
package provide lithe_verify::monitor 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::work
package require lithe::extract
package require lithe::runner
package require lithe::provenance
package require lithe::spec
package require lithe_verify::manifest
package require lithe_verify::libinfo
package require lithe_verify::gates
package require lithe_verify::verilog
package require lithe_verify::monitor_ring
package require lithe_verify::monitor_path
package require lithe_verify::monitor_judge
package require lithe_verify::sta_path

namespace eval lithe_verify::monitor {
    namespace import ::lithe::cmdargs::lithe_error
}

# The monitor's circuits from a spec file (the form of a job's paths spec):
# dict verilog ring paths derate, the files made absolute from the spec's
# folder.  Every key is checked here, so that a garbled spec is an error
# naming it, never a default.
proc lithe_verify::monitor::read_spec {path} {
    if {![file readable $path]} {
        lithe_error 6860 "monitor: the circuits' spec $path is not readable"
    }
    set lines [lsearch -all -inline -not -regexp [split [lithe::work::read_file $path] \n] {^\s*#}]
    if {[catch {dict size [join $lines \n]}]} {
        lithe_error 6861 "monitor: $path is not a list of keys and values"
    }
    set S [join $lines \n]
    set dir [file dirname [file normalize $path]]
    foreach k {verilog ring paths derate} {
        if {![dict exists $S $k]} { lithe_error 6862 "monitor: $path has no '$k'" }
    }
    dict set S verilog [file join $dir [dict get $S verilog]]
    if {![file readable [dict get $S verilog]]} {
        lithe_error 6858 "monitor: $path: its Verilog [dict get $S verilog] is not readable"
    }
    foreach k {cell stages wire_load} {
        if {![dict exists $S ring $k]} { lithe_error 6863 "monitor: $path: the ring has no '$k'" }
    }
    if {![string is double -strict [dict get $S ring wire_load]] || [dict get $S ring wire_load] < 0} {
        lithe_error 6864 "monitor: $path: the ring's wire_load '[dict get $S ring wire_load]' is not a capacitance (pF)"
    }
    if {[dict size [dict get $S paths]] < 1} { lithe_error 6865 "monitor: $path names no path" }
    dict for {p P} [dict get $S paths] {
        foreach k {sdc input end input_transition input_delay wire_load load} {
            if {![dict exists $P $k]} { lithe_error 6866 "monitor: $path: path $p has no '$k'" }
        }
        foreach k {input_transition input_delay} {
            if {![string is double -strict [dict get $P $k]] || [dict get $P $k] < 0} {
                lithe_error 6867 "monitor: $path: path $p: $k '[dict get $P $k]' is not a time (ns) of at least 0"
            }
        }
        foreach k {wire_load load} {
            if {[catch {dict size [dict get $P $k]}]} {
                lithe_error 6868 "monitor: $path: path $p: $k is not a list of nets and capacitances"
            }
            dict for {n c} [dict get $P $k] {
                if {![string is double -strict $c] || $c < 0} {
                    lithe_error 6869 "monitor: $path: path $p: $k of $n '$c' is not a capacitance (pF)"
                }
            }
        }
        set sdc [file join $dir [dict get $P sdc]]
        if {![file readable $sdc]} {
            lithe_error 6859 "monitor: $path: path $p: its SDC $sdc is not readable"
        }
        dict set S paths $p sdc $sdc
    }
    return $S
}

# The library each path is timed with at one temperature: the signed-off
# one where it holds every cell of the path's module, else the job's
# library as characterised.  -> {path signed_off missing}.
proc lithe_verify::monitor::library_for {dir file cells} {
    set s [file join $dir signoff $file]
    if {[file readable $s]} {
        set held [dict keys [dict get [lithe_verify::libinfo::read $s] cells]]
        set missing [lmap c $cells { expr {$c in $held ? [continue] : $c} }]
        if {![llength $missing]} { return [list $s 1 {}] }
        return [list [file join $dir $file] 0 $missing]
    }
    return [list [file join $dir $file] 0 {}]
}

# Run the monitor on the run in dir with the circuits of spec.  kit_temps:
# the kit's own libraries timed beside (its tt temperatures).  -> the
# result record R (report.md and monitor.dict are written by the caller).
proc lithe_verify::monitor::run {dir spec_path {kit_temps {}}} {
    set stats0 [lithe::runner::stats]
    set S [read_spec $spec_path]
    set M [lithe_verify::manifest::read $dir]
    set mk [dict get $M kit]
    set kit [lithe::kit::resolve [dict get $mk name] [dict get $mk corner] [dict get $mk vdd] [dict get $mk models]]
    set options [lithe_verify::manifest::option_line [dict get $M options]]
    set mods [lithe_verify::verilog::read [dict get $S verilog]]
    dict for {p P} [dict get $S paths] {
        if {![dict exists $mods $p]} {
            lithe_error 6870 "monitor: path $p has no module $p in [dict get $S verilog]"
        }
    }
    # the libraries by temperature
    set libs {}
    dict for {file cond} [dict get $M libraries] {
        set path [file join $dir $file]
        if {![file readable $path]} {
            lithe_error 6871 "monitor: the manifest lists $file, which is not in $dir"
        }
        dict set libs [dict get $cond temp] [dict create file $file cond $cond]
    }
    set temps [lsort -real [dict keys $libs]]
    set from $lithe_verify::gates::monitor_from
    set to $lithe_verify::gates::monitor_to
    # the transistor-level runs at every temperature of the run and at the
    # growth's reference
    set sim_temps [lsort -real -unique [concat $temps [list $from]]]
    # the cells of every circuit and their netlists, each the one the
    # libraries came from
    set cells [list [dict get $S ring cell]]
    dict for {p P} [dict get $S paths] {
        foreach i [dict get $mods $p insts] { lappend cells [dict get $i cell] }
    }
    set cells [lsort -unique $cells]
    set nets {}
    set text_all ""
    foreach c $cells {
        if {![dict exists $M cells $c]} {
            lithe_error 6872 "monitor: cell $c of the monitor's circuits is not in the run $dir (its manifest lists [join [dict keys [dict get $M cells]] {, }])"
        }
        set mc [dict get $M cells $c]
        set net [lithe::extract::netlist $kit $c [dict get $mc netlist_mode]]
        if {[dict get $net sha256] ne [dict get $mc netlist_sha256]} {
            lithe_error 6873 "monitor: cell $c: the netlist [dict get $net netlist] is not the one the libraries came from (sha256 [dict get $net sha256], the manifest's [dict get $mc netlist_sha256])"
        }
        dict set nets $c $net
        append text_all [lithe::work::read_file [dict get $net netlist]]
    }
    set models [lithe::kit::model_include $kit $text_all]
    # the decks: the circuit's description from the library nearest in
    # temperature (pins, supplies, functions, trip points: the same in
    # every library of a run), the temperature from the run's condition
    set decks {}
    set plans {}
    foreach t $sim_temps {
        set near [lindex [lsort -real -index 1 [lmap x $temps { list $x [expr {abs($x - $t)}] }]] 0 0]
        set info [lithe_verify::libinfo::read [file join $dir [dict get $libs $near file]]]
        dict set info temp $t
        set cond "[dict get $mk corner] [format %g [dict get $mk vdd]] V [format %g $t] C"
        lassign [lithe_verify::monitor_decks::ring_deck $info [dict get $S ring] \
            [dict get $nets [dict get $S ring cell]] $models $options $cond] text plan
        lappend decks [list ring@$t $text]
        dict set plans ring@$t $plan
        dict for {p P} [dict get $S paths] {
            lassign [lithe_verify::monitor_decks::path_deck $info $p [dict get $mods $p] $P $nets \
                $models $options $cond [dict get $S verilog]] text plan
            lappend decks [list $p@$t $text]
            dict set plans $p@$t $plan
        }
    }
    # each stage's sense with its ties, from the chain the decks follow
    set senses {}
    dict for {p P} [dict get $S paths] {
        foreach st [dict get $plans $p@$from stages] {
            dict set senses $p [lindex $st 0] [lindex $st 6]
        }
    }
    set outs [lithe::runner::run $decks monitor [dict create {*}[concat {*}[lmap d $decks { list [lindex $d 0] monitor }]]]]
    set ring {}
    set spice {}
    foreach t $sim_temps {
        dict set ring $t [lithe_verify::monitor_decks::ring_figures [dict get $plans ring@$t] \
            [dict get $outs ring@$t] "the ring at [format %g $t] C"]
        dict for {p P} [dict get $S paths] {
            dict set spice $p $t [lithe_verify::monitor_decks::path_figures [dict get $plans $p@$t] \
                [dict get $outs $p@$t] "path $p at [format %g $t] C"]
        }
    }
    # OpenSTA on every library of the run, and on the kit's
    set sta {}
    set timed_with {}
    foreach t $temps {
        dict for {p P} [dict get $S paths] {
            set pcells [lsort -unique [lmap i [dict get $mods $p insts] { dict get $i cell }]]
            lassign [library_for $dir [dict get $libs $t file] $pcells] lib signed missing
            dict set timed_with $p $t [dict create lib [file tail $lib] signed_off $signed missing $missing \
                folder [expr {$signed ? "signoff" : "job"}]]
            dict set sta $p $t [lithe_verify::sta_path::time_path $lib [dict get $S verilog] $p \
                [dict get $P sdc] [dict get $P input] [dict get $P end]]
        }
    }
    set kit_sta {}
    foreach t $kit_temps {
        set cond [dict create corner [dict get $mk corner] vdd [dict get $mk vdd] temp $t]
        set klib [lithe::kit::reference_path $kit $cond]
        if {![file readable $klib]} {
            lithe_error 6874 "monitor: the kit's library at [format %g $t] C ($klib) is not readable"
        }
        dict for {p P} [dict get $S paths] {
            dict set kit_sta $p $t [lithe_verify::sta_path::time_path $klib [dict get $S verilog] $p \
                [dict get $P sdc] [dict get $P input] [dict get $P end]]
            dict set kit_sta $p $t lib [lithe::kit::shown_path $klib]
        }
    }
    set ts [dict get [lithe_verify::libinfo::read [file join $dir [dict get $libs [lindex $temps 0] file]]] units time]
    set R [dict create dir $dir spec [file tail $spec_path] verilog [file tail [dict get $S verilog]] \
        S $S temps $temps sim_temps $sim_temps from $from to $to time_unit $ts \
        ring $ring spice $spice sta $sta kit_sta $kit_sta timed_with $timed_with senses $senses \
        bound $lithe_verify::gates::path_bound floor $lithe_verify::gates::path_floor \
        extrapolation_from $lithe_verify::gates::extrapolation_from]
    set R [judge $R]
    set stats1 [lithe::runner::stats]
    foreach k {runs hits decks} {
        dict set R $k [expr {[dict get $stats1 $k] - [dict get $stats0 $k]}]
    }
    dict set R core_s [expr {([dict get $stats1 run_ms] - [dict get $stats0 run_ms]) / 1000.0}]
    dict set R provenance [lithe::provenance::record]
    return $R
}
