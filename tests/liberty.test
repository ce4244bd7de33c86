# Liberty I/O and the lint that catches what OpenSTA 3.1.0 accepts silently
# (a missing voltage_map, a pg_pin without voltage_name, negative delays,
# time_unit 1ps among others, each read with exit 0), on a sample LITHE
# library and planted faults.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify

set dir [test_dir liberty]
set sample [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
set text [read_text $sample]

proc variant {name from to} {
    global dir text
    if {[string first $from $text] < 0} { error "variant $name: '$from' not in the sample" }
    set p [file join $dir $name.lib]
    set f [open $p w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
    return $p
}

test liberty-1 {the verifier reads units, temperature, the extrapolation mark, functions and arcs from the file} -body {
    set i [lithe_verify::libinfo::read $sample]
    list [dict get $i units] [expr {[dict get $i temp]}] [dict get $i extrapolated] \
        [llength [dict get $i cells sky130_fd_sc_hd__lpflow_clkinvkapwr_4 arcs]] \
        [dict get $i cells sky130_fd_sc_hd__lpflow_isobufsrc_1 functions] \
        [lmap a [dict get $i cells sky130_fd_sc_hd__lpflow_isobufsrc_1 arcs] { dict get $a when }]
} -result {{time 1e-9 cap 1e-12} 150.0 1 1 {X (A&!SLEEP)} {!SLEEP A}}

test liberty-1.1 {the sample's delay tables are 13 x 13 (the kit's grid refined {1 1}) and name their template} -body {
    set lib [lithe::liberty::read_file $sample]
    set t [lithe::liberty::group [lithe::liberty::group [lithe::liberty::group $lib cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4] pin Y] timing]
    set tab [lithe::liberty::group $t cell_rise]
    list [lindex [dict get $tab args] 0] [llength [lithe::liberty::table_values $tab]] \
        [llength [lindex [lithe::liberty::table_values $tab] 0]] \
        [lithe::liberty::attr [lithe::liberty::group $lib lu_table_template del_1_13_13] variable_1]
} -result {del_1_13_13 13 13 input_net_transition}

test liberty-2 {the sample is lint-clean and OpenSTA reads it without a message} -body {
    set s [lithe_verify::check::sta_read::read_lib $sample]
    list [dict get [lithe_verify::check::lint::lint $sample] problems] [dict get $s ok]
} -result {{} 1}

foreach {name from to expect} {
    no_voltage_map {voltage_map("KAPWR", 1.8000000000);} {} {*KAPWR*voltage_map*}
    wrong_power_pin {related_power_pin : "KAPWR";} {related_power_pin : "VGND";} {*related_power_pin VGND*}
    missing_semicolon {area : 8.7584000000;} {area : 8.7584000000} {*without ';'*}
    unknown_pdf {power_down_function : "(!KAPWR+VGND)";} {power_down_function : "(!VDD+VGND)";} {*power_down_function*VDD*}
    no_voltage_name {pg_type : "backup_power";
            voltage_name : "KAPWR";} {pg_type : "backup_power";} {*KAPWR*voltage_name*}
    time_unit_ps {time_unit : "1ns";} {time_unit : "1ps";} {*time_unit*}
} {
    test liberty-lint-$name "lint catches $name, which OpenSTA would accept" -body {
        set p [variant $name $from $to]
        join [dict get [lithe_verify::check::lint::lint $p] problems] \n
    } -match glob -result $expect
}

test liberty-3 {reading a cell of the 13 MB kit Liberty finds its timing arc} -body {
    set c [lithe::liberty::read_cell [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] sky130_fd_sc_hd__lpflow_clkinvkapwr_4]
    set t [lithe::liberty::group [lithe::liberty::group $c pin Y] timing]
    list [lithe::liberty::attr $t related_pin] [lithe::liberty::attr $t timing_sense] \
        [llength [lithe::liberty::table_values [lithe::liberty::group $t cell_rise]]]
} -result {A negative_unate 7}

# The parse and the verifier's reading are kept per file while its text
# stays the same: a rewrite of the same size within the second is read
# anew, a hit hands out what was kept, and only the latest files stay.
test liberty-4 {a library rewritten in place at the same size is read anew, by the parser and by the verifier; the same text again hands out the kept reading (parses and readings counted)} -body {
    set p [file join $dir memo.lib]
    set r {}
    set ::parses 0
    set ::readings 0
    rename ::lithe::liberty::parse ::lithe::liberty::parse_counted
    proc ::lithe::liberty::parse {args} { incr ::parses; tailcall ::lithe::liberty::parse_counted {*}$args }
    rename ::lithe_verify::libinfo::read_anew ::lithe_verify::libinfo::read_anew_counted
    proc ::lithe_verify::libinfo::read_anew {args} { incr ::readings; tailcall ::lithe_verify::libinfo::read_anew_counted {*}$args }
    try {
        foreach t {150 151 151} {
            set f [open $p w]
            puts -nonewline $f [string map [list "temperature : 150.0" "temperature : $t.0"] $text]
            close $f
            lappend r [lithe::liberty::attr [lithe::liberty::read_file $p] nom_temperature] [dict get [lithe_verify::libinfo::read $p] temp]
        }
    } finally {
        rename ::lithe::liberty::parse {}
        rename ::lithe::liberty::parse_counted ::lithe::liberty::parse
        rename ::lithe_verify::libinfo::read_anew {}
        rename ::lithe_verify::libinfo::read_anew_counted ::lithe_verify::libinfo::read_anew
    }
    list $r $::parses $::readings
} -result {{150.0000000000 150.0 151.0000000000 151.0 151.0000000000 151.0} 2 2}

test liberty-5 {lithe::memo keeps the n latest paths, a hit the latest; another text for a path is a miss} -body {
    set store {}
    foreach k {a b c} { lithe::memo::put store $k "text $k" "value $k" 2 }
    set r [list [lsort [dict keys $store]] [lithe::memo::get store b "text b" v] $v]
    lithe::memo::put store d "text d" "value d" 2
    lappend r [lsort [dict keys $store]] [lithe::memo::get store c "text c" v] [lithe::memo::get store d "other" v]
} -result {{b c} 1 {value b} {b d} 0 0}

cleanupTests
