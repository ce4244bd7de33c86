# A check that cannot run fails.  Each tool LITHE runs (ngspice, sta, yosys,
# magic, netgen) is replaced by a stand-in in four forms: missing (not on
# PATH), exiting non-zero, printing garbage, printing nothing; the code that
# runs it, driven the way verify and characterize drive it, must give a FAIL
# naming the tool or a numbered error, never a pass.  The real tool passes
# the same call first, so that each failure is the stand-in's.  Then every
# error of OpenSTA's queries (sta_query.tcl), each provoked by a real or a
# stand-in sta run.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify
package require lithe::extract
package require lithe::runner
package require lithe::measure

set dir [test_dir tools]
set cases [file join $::root tests cases]
set sample [file join $cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
# the designs the job scripts give verify: $iso_wrapper, $latch_path
source [file join $cases designs.tcl]
set kit [lithe::kit::resolve sky130A tt 1.8]
set inv sky130_fd_sc_hd__lpflow_clkinvkapwr_4
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
lithe::work::set_root [file join $dir work]

# A stand-in executable: a shell script in bin/ of the test folder.
proc standin {name body} {
    global dir
    set bin [file join $dir bin]
    file mkdir $bin
    set p [file join $bin $name]
    set f [open $p w]
    puts $f "#!/bin/sh\n$body"
    close $f
    file attributes $p -permissions 0755
    return $p
}

# The four forms, as the stand-in's body (its arguments are ignored; a
# netgen that writes garbage writes it to its last argument, the report).
set forms [dict create \
    nonzero {echo "stand-in: refusing to run" >&2; exit 3} \
    garbage {printf '%%%% 0x2a garbage\001 line\nmore garbage\n'; exit 0} \
    nothing {exit 0}]

# Run body with lithe::tool's executable for tool set to exe.
proc with_exe {tool exe body} {
    set saved $lithe::tool::exe($tool)
    set lithe::tool::exe($tool) $exe
    try {
        uplevel 1 $body
    } finally {
        set lithe::tool::exe($tool) $saved
    }
}

# The stand-in path of a form, or a name on no PATH for "missing".
proc exe_of {tool form} {
    global forms
    if {$form eq "missing"} { return lithe_no_such_$tool }
    return [standin $tool-$form [dict get $forms $form]]
}

# An error's message, or "no error: RESULT".
proc error_of {body} {
    if {[catch {uplevel 1 $body} msg]} { return $msg }
    return "no error: [string range $msg 0 200]"
}

# Whether every pattern matches one of the problems.
proc has_all {problems args} {
    foreach p $args {
        if {[lsearch -glob $problems $p] < 0} { return 0 }
    }
    return 1
}

# --- sta: reading a library (sta_read) --------------------------------------

test tools-sta-read-0 {the real sta reads the sample library: ok, the sentinel alone} -body {
    set r [lithe_verify::check::sta_read::read_lib $sample]
    list [dict get $r ok] [dict get $r exit] [dict get $r sentinel] [dict get $r messages] [dict get $r problems]
} -result {1 0 1 {} {}}

test tools-sta-read-missing {no sta on PATH: error 6102 naming sta} -body {
    with_exe sta [exe_of sta missing] { error_of { lithe_verify::check::sta_read::read_lib $sample } }
} -match glob -result {Error 6102: sta (lithe_no_such_sta) is not on PATH}

foreach {form expect} {
    nonzero {3 0 {sta exit 3 *} {sta did not print LITHE_STA_DONE*}}
    garbage {0 0 {sta: unparsed line '%% 0x2a garbage*'} {sta did not print LITHE_STA_DONE*}}
    nothing {0 0 {sta did not print LITHE_STA_DONE*} {sta did not print LITHE_STA_DONE*}}
} {
    test tools-sta-read-$form "a sta that [dict get {nonzero {exits 3} garbage {prints garbage} nothing {prints nothing}} $form]: the read fails, its problems naming sta" -body {
        lassign $expect code sentinel p1 p2
        set r [with_exe sta [exe_of sta $form] { lithe_verify::check::sta_read::read_lib $sample }]
        list [dict get $r ok] [dict get $r exit] [dict get $r sentinel] [has_all [dict get $r problems] $p1 $p2]
    } -result [list 0 [lindex $expect 0] [lindex $expect 1] 1]
}

# With -no_splash and -exit a clean read prints the sentinel alone: a line
# beside it that the check cannot read fails the read, sentinel or not.
test tools-sta-read-unparsed {a sta that prints a line the check does not know beside the sentinel, exit 0: FAIL, "unparsed line"} -body {
    set p [standin sta-extra {echo "Note: something the check cannot read"; echo LITHE_STA_DONE; exit 0}]
    set r [with_exe sta $p { lithe_verify::check::sta_read::read_lib $sample }]
    list [dict get $r ok] [dict get $r exit] [dict get $r sentinel] [dict get $r problems]
} -result {0 0 1 {{sta: unparsed line 'Note: something the check cannot read'}}}

# --- sta: the latch path -----------------------------------------------------

test tools-latch-0 {the real sta times the sample's latch path: ok, four checks, no problem} -body {
    set r [lithe_verify::check::latch_path::latch_path $latch_path $sample]
    list [dict get $r ok] [lsort [dict keys [dict get $r checks]]] [dict get $r problems]
} -result {1 {hold_fall hold_rise setup_fall setup_rise} {}}

test tools-latch-missing {no sta on PATH: error 6102 naming sta} -body {
    with_exe sta [exe_of sta missing] { error_of { lithe_verify::check::latch_path::latch_path $latch_path $sample } }
} -match glob -result {Error 6102: sta (lithe_no_such_sta) is not on PATH}

foreach {form first} {
    nonzero {sta exit 3}
    garbage {sta did not reach the end of its script}
    nothing {sta did not reach the end of its script}
} {
    test tools-latch-$form "a sta that [dict get {nonzero {exits 3} garbage {prints garbage} nothing {prints nothing}} $form]: the latch path fails, naming sta, with no check found" -body {
        set r [with_exe sta [exe_of sta $form] { lithe_verify::check::latch_path::latch_path $latch_path $sample }]
        list [dict get $r ok] [lindex [dict get $r problems] 0] \
            [has_all [dict get $r problems] {sta did not reach the end of its script} {setup check at D rise: no report from OpenSTA} {hold check at D fall: no report from OpenSTA}] \
            [dict keys [dict get $r checks]]
    } -result [list 0 $first 1 {}]
}

# --- sta: queries at points (sta_query) -------------------------------------

set queries [list [list $inv A Y {{0.1 0.01} {0.2 0.02}}]]

test tools-query-0 {the real sta answers two points of clkinvkapwr_4 A->Y: positive delays and transitions, the loads set} -body {
    set r [lindex [lithe_verify::sta_query::lib_values $sample $queries] 0]
    lmap p $r {
        list [dict get $p load] [expr {[dict get $p cell_rise] > 0 && [dict get $p cell_fall] > 0
            && [dict get $p rise_transition] > 0 && [dict get $p fall_transition] > 0}]
    }
} -result {{0.01 1} {0.02 1}}

test tools-query-missing {no sta on PATH: error 6102 naming sta} -body {
    with_exe sta [exe_of sta missing] { error_of { lithe_verify::sta_query::lib_values $sample $queries } }
} -match glob -result {Error 6102: sta (lithe_no_such_sta) is not on PATH}

foreach {form expect} {
    nonzero {Error 6208: sta_query: sta run incomplete (exit 3, no LITHE_DONE line) (log *sta.log)}
    garbage {Error 6208: sta_query: sta run incomplete (exit 0, no LITHE_DONE line) (log *sta.log)}
    nothing {Error 6208: sta_query: sta run incomplete (exit 0, no LITHE_DONE line) (log *sta.log)}
} {
    test tools-query-$form "a sta that [dict get {nonzero {exits 3} garbage {prints garbage} nothing {prints nothing}} $form]: error 6208, the run incomplete" -body {
        with_exe sta [exe_of sta $form] { error_of { lithe_verify::sta_query::lib_values $sample $queries } }
    } -match glob -result $expect
}

# Every error of the queries.  A stand-in prints chosen result lines.
proc query_standin {name lines} {
    standin sta-$name "cat <<'EOF'\n[join $lines \n]\nEOF\nexit 0"
}
# The sample with an unknown timing_sense: sta reads it with a Warning.
set text [read_text $sample]
set warned [file join $dir warned.lib]
set f [open $warned w]
puts -nonewline $f [string map {{timing_sense : "negative_unate";} {timing_sense : "sideways_unate";}} $text]
close $f

foreach {n what run expect} [list \
    6201 {a real sta warns on the library (an unknown timing_sense)} \
        {lithe_verify::sta_query::lib_values $warned $queries} \
        "Error 6201: sta_query: sta reported 'Warning * line *, unknown timing_sense sideways_unate.' (log *)" \
    6202 {a library that is not there} \
        {lithe_verify::sta_query::lib_values [file join $dir nowhere.lib] $queries} \
        "Error 6202: sta_query: Liberty */nowhere.lib is not readable." \
    6203 {a query with no points} \
        {lithe_verify::sta_query::lib_values $sample [list [list $inv A Y {}]]} \
        "Error 6203: sta_query: no points given for $inv A Y." \
    6205 {a real sta asked for a cell the library lacks} \
        {lithe_verify::sta_query::lib_values $sample [list [list sky130_fd_sc_hd__nosuch_1 A Y {{0.1 0.01}}]]} \
        "Error 6205: sta_query: cell sky130_fd_sc_hd__nosuch_1 not in * (log *)" \
    6206 {a sta whose load comes back other than the one set} \
        {with_exe sta [query_standin 6206 {{LITHE_PT 0 0 0.5 0.1 0.1 0.05 0.05} {LITHE_PT 0 1 0.02 0.1 0.1 0.05 0.05} {LITHE_DONE 1}}] { lithe_verify::sta_query::lib_values $sample $queries }} \
        "Error 6206: sta_query: load on Y is 0.5 pF, not the 0.01 pF set (wire load?) (log *)" \
    6207 {a point that is not {slew load}} \
        {lithe_verify::sta_query::lib_values $sample [list [list $inv A Y {{0.1 fast}}]]} \
        "Error 6207: sta_query: point '0.1 fast' is not {slew_ns load_pf}." \
    6208 {a sta whose LITHE_DONE counts other queries} \
        {with_exe sta [query_standin 6208 {{LITHE_PT 0 0 0.01 0.1 0.1 0.05 0.05} {LITHE_PT 0 1 0.02 0.1 0.1 0.05 0.05} {LITHE_DONE 2}}] { lithe_verify::sta_query::lib_values $sample $queries }} \
        "Error 6208: sta_query: sta run incomplete (exit 0, LITHE_DONE 2 for 1 queries) (log *)" \
    6209 {a sta whose second point comes first} \
        {with_exe sta [query_standin 6209 {{LITHE_PT 0 1 0.02 0.1 0.1 0.05 0.05} {LITHE_PT 0 0 0.01 0.1 0.1 0.05 0.05} {LITHE_DONE 1}}] { lithe_verify::sta_query::lib_values $sample $queries }} \
        "Error 6209: sta_query: result lines out of order: LITHE_PT 0 1 after 0 of the 2 points of query 0 (log *)" \
    6210 {a sta that answers one of the two points} \
        {with_exe sta [query_standin 6210 {{LITHE_PT 0 0 0.01 0.1 0.1 0.05 0.05} {LITHE_DONE 1}}] { lithe_verify::sta_query::lib_values $sample $queries }} \
        "Error 6210: sta_query: 1 of 2 points came back (log *)" \
    6211 {a sta that finishes but prints a value that is not a number} \
        {with_exe sta [query_standin 6211 {{LITHE_PT 0 0 0.01 nan 0.1 0.05 0.05} {LITHE_PT 0 1 0.02 0.1 0.1 0.05 0.05} {LITHE_DONE 1}}] { lithe_verify::sta_query::lib_values $sample $queries }} \
        "Error 6211: sta_query: unparsed line 'LITHE_PT 0 0 0.01 nan 0.1 0.05 0.05' (log *)" \
] {
    test tools-query-error-$n "$what: error $n" -body [list error_of $run] -match glob -result $expect
}

# --- yosys ---------------------------------------------------------------------

test tools-yosys-0 {the real yosys maps the job's latch design onto the sample: ok} -body {
    set r [lithe_verify::check::synth::yosys_map $sample $iso_wrapper]
    list [dict get $r ok] [dict get $r design] [dict get $r checks check_assert] [dict get $r checks problems]
} -result {1 iso_wrapper_latch pass {}}

test tools-yosys-missing {no yosys on PATH: error 6102 naming yosys} -body {
    with_exe yosys [exe_of yosys missing] { error_of { lithe_verify::check::synth::yosys_map $sample $iso_wrapper } }
} -match glob -result {Error 6102: yosys (lithe_no_such_yosys) is not on PATH}

foreach {form code first} {
    nonzero 3 {yosys exit 3}
    garbage 0 {check -assert not_run: yosys printed neither LITHE_CHECK_START nor LITHE_CHECK_PASSED (log *)}
    nothing 0 {check -assert not_run: yosys printed neither LITHE_CHECK_START nor LITHE_CHECK_PASSED (log *)}
} {
    test tools-yosys-$form "a yosys that [dict get {nonzero {exits 3} garbage {prints garbage} nothing {prints nothing}} $form]: the mapping fails, naming yosys" -body {
        set r [with_exe yosys [exe_of yosys $form] { lithe_verify::check::synth::yosys_map $sample $iso_wrapper }]
        set p [dict get $r checks problems]
        list [dict get $r ok] [dict get $r checks exit] [dict get $r checks check_assert] [string match $first [lindex $p 0]] \
            [expr {$code ? 1 : [has_all $p {yosys wrote no netlist *netlist.v}]}]
    } -result [list 0 $code not_run 1 1]
}

# --- magic and netgen: extraction and LVS ------------------------------------
# Extraction reuses its outputs by a stamp in the work folder: every run
# here has a work folder of its own.
proc extract_in {name} {
    global dir kit inv
    lithe::work::set_root [file join $dir extract_$name]
    try {
        return [lithe::extract::netlist $kit $inv extracted]
    } finally {
        lithe::work::set_root [file join $dir work]
    }
}

test tools-extract-0 {the real magic and netgen: clkinvkapwr_4 extracted, Circuits match uniquely} -body {
    set r [extract_in real]
    list [dict get $r lvs] [file exists [dict get $r netlist]] [dict get $r subckt]
} -result [list {Circuits match uniquely.} 1 ${inv}__ext]

foreach {form expect} [list \
    missing "Error 6102: magic (lithe_no_such_magic) is not on PATH" \
    nonzero "Error 3001: Magic failed to extract $inv (exit 3): magic *" \
    garbage "Error 3001: Magic failed to extract $inv (exit 0): magic *" \
    nothing "Error 3001: Magic failed to extract $inv (exit 0): magic *"] {
    test tools-magic-$form "magic $form: a numbered error naming Magic and the cell" -body {
        with_exe magic [exe_of magic $form] { error_of { extract_in magic_$form } }
    } -match glob -result $expect
}

dict set forms report_garbage {for a; do last=$a; done; echo "garbage, no result" > "$last"; exit 0}
dict set forms property_errors {for a; do last=$a; done; printf 'Final result: Circuits match uniquely.\nProperty errors were found.\n' > "$last"; exit 0}
foreach {form expect} [list \
    missing "Error 6102: netgen (lithe_no_such_netgen) is not on PATH" \
    nonzero "Error 3009: Netgen failed on the LVS of cell $inv (exit 3; log *netgen.log)" \
    garbage "Error 3009: Netgen failed on the LVS of cell $inv (no report *lvs.txt; log *netgen.log)" \
    nothing "Error 3009: Netgen failed on the LVS of cell $inv (no report *lvs.txt; log *netgen.log)" \
    report_garbage "Error 3009: Netgen failed on the LVS of cell $inv (its report *lvs.txt has no final result; log *netgen.log)" \
    property_errors "Error 3002: LVS of cell $inv: layout does not match the kit netlist (report *lvs.txt)"] {
    test tools-netgen-$form "netgen $form (the real magic before it): a numbered error naming Netgen or the LVS and the cell" -body {
        with_exe netgen [exe_of netgen $form] { error_of { extract_in netgen_$form } }
    } -match glob -result $expect
}

# --- ngspice: the runner and its local engine, found by PATH ------------------
# A divider whose middle the measure reads: 0.5 V from the real ngspice.
set mid [lithe::measure::extreme vmid max v(b) 0 1e-8 1.0 {cell divider arc a->b edge rise point 0 cond {tt 1.8 25}}]
set deck "* tools.test: a divider, the measure reads its middle\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\ntran 0.1n 10n\n[lithe::measure::emit $mid]\n.endc\n.end\n"

# An ngspice folder of its own: the stand-in as bin/ngspice, answering -v
# as the real one does unless version is given (the body -v runs).
proc ngspice_bin {name body {version ""}} {
    global dir
    set bin [file join $dir ngbin_$name]
    file mkdir $bin
    set real [auto_execok ngspice]
    if {$version eq ""} { set version "exec $real -v" }
    set p [file join $bin ngspice]
    set f [open $p w]
    puts $f "#!/bin/sh\nif \[ \"\$1\" = \"-v\" \]; then $version; fi\n$body"
    close $f
    file attributes $p -permissions 0755
    return $bin
}

# Run the deck through the runner with PATH set to path in a work folder
# of its own, and read its measure the way a step reads it.  -> the value,
# or the error, and the number of cache entries left.
proc run_deck {name path} {
    global dir deck mid env
    set saved $env(PATH)
    set env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
    set lithe::runner::version ""
    lithe::work::set_root [file join $dir ngspice_$name]
    try {
        catch {
            set out [lithe::runner::run [list [list tools/divider $deck]] tools]
            lithe::measure::value $mid [lithe::measure::parse_all [dict get $out tools/divider]] [dict get $out tools/divider]
        } r
    } finally {
        set env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
        set lithe::runner::version ""
        lithe::work::set_root [file join $dir work]
    }
    return [list $r [llength [glob -nocomplain -directory [file join $dir ngspice_$name cache] ??/*.out]]]
}

test tools-ngspice-0 {the real ngspice runs the deck: the measure 0.5 V, cached} -body {
    lassign [run_deck real $env(PATH)] v n
    list [format %.4f $v] $n
} -result {0.5000 1}

test tools-ngspice-missing {no ngspice on PATH: error 4102} -body {
    run_deck missing [file join $dir empty_bin]
} -result {{Error 4102: ngspice is not on PATH} 0}

foreach {form expect} [list \
    nonzero "Error 4103: ngspice failed on 1 deck(s):\n  tools/divider: exit 3 (deck and output in */run/failed/tools_divider)" \
    garbage "Error 4201: measure vmid failed: cell divider, arc a->b, edge rise, point 0, tt 1.8 25*" \
    nothing "Error 4201: measure vmid failed: cell divider, arc a->b, edge rise, point 0, tt 1.8 25"] {
    test tools-ngspice-$form "an ngspice that [dict get {nonzero {exits 3} garbage {prints garbage} nothing {prints nothing}} $form] on the deck: a numbered error, nothing cached" -body {
        lassign [run_deck $form [ngspice_bin $form [dict get $forms $form]]:$env(PATH)] msg n
        list [string match $expect $msg] $n
    } -result {1 0}
}

# Its version is part of every cache key: an ngspice that cannot name it is
# refused before any deck runs.
foreach form {nonzero garbage nothing} {
    test tools-ngspice-version-$form "an ngspice whose -v [dict get {nonzero {exits 3} garbage {prints garbage} nothing {prints nothing}} $form]: error 4105 naming ngspice" -body {
        lassign [run_deck v$form [ngspice_bin v$form {exit 0} [dict get $forms $form]]:$env(PATH)] msg n
        list [string match "Error 4105: ngspice (*ngbin_v$form/ngspice) -v * without naming its version: *" $msg] $n
    } -result {1 0}
}

# Once through the user's command: characterize with an ngspice that exits
# non-zero stops with error 4103 naming the decks, on the script's line.
test tools-ngspice-lithe {bin/lithe characterize with an ngspice that exits 3: Error 4103 on the characterize line, naming every deck} -body {
    set s [write_script $dir char.tcl "set_kit sky130A -corner tt -vdd 1.80
define_cell $inv -netlist plain
define_arc $inv -related_pin A -pin Y -timing_sense negative_unate
set_grid $inv -index_1 {0.05 0.2} -index_2 {0.005 0.05}
set_temperature_sweep {25}
characterize
write_liberty -dir out/char
"]
    set bin [ngspice_bin lithe [dict get $forms nonzero]]
    in_dir $dir {
        set rc [catch {exec env PATH=$bin:$env(PATH) LITHE_WORK=[file join $dir lithe_work] tclsh [file join $::root bin lithe] $s 2>@1} out]
    }
    list $rc [regexp {char.tcl:6: Error 4103: ngspice failed on 3 deck\(s\):} $out] \
        [regexp -all {\n  \S+: exit 3 \(deck and output in \S+\)} $out] [file exists [file join $dir out char]]
} -result {1 1 3 0}

cleanupTests
