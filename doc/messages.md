# LITHE messages

Every error LITHE raises is one line on stderr, `lithe: SCRIPT:LINE: Error NNNN: message`,
naming the script line (inside loop bodies too) and the file, cell, arc, pin or point at
fault. Each number is raised at exactly one place in the code (tests/messages.test checks
that this table and the code agree). Numbers by range:

- 07xx the specification (spec/bounds.tcl), 09xx bin/lithe (the script itself), 10xx command
  arguments, 11xx-19xx the user commands
- 20xx the kit, 30xx extraction and LVS, 31xx the kit's netlists read as data (devices, twins, the output pull-up)
- 40xx decks, 41xx cache and runner, 42xx measures, 43xx characterisation and limits
- 50xx Liberty reading and units, 51xx writing, 52xx Boolean functions and `when`
- 60xx the verifier: its decks and the manifest, 61xx tools, 62xx OpenSTA queries, 63xx planted faults,
  64xx the latch's setup, hold and pulse-width checks, 65xx the registry of checks and its rounds,
  66xx the interpolation audit (report_interpolation), 68xx the monitor against the timed paths
  (report_monitor: the Verilog reader, its decks, OpenSTA's path report, its spec), 69xx diff_run
  (reading the two runs' libraries and records); the run record's own (6021-6028) are raised by
  lib/lithe/record.tcl, which verify, diff_run and the reports read it through

Messages in `$name` form show what the message fills in.

| number | raised in | message |
|---|---|---|
| 0701 | lib/lithe/spec.tcl | specification $file cannot be read: $msg |
| 0702 | lib/lithe/spec.tcl | specification $file line $start: $msg (each entry is SECTION ID {key value ...}, SECTION one of: $sections) |
| 0703 | lib/lithe/spec.tcl | specification $file line $start: $section $id is given twice |
| 0704 | lib/lithe/spec.tcl | specification [path] has no $section $id |
| 0705 | lib/lithe/spec.tcl | specification [path] has no $key in $section $id |
| 0706 | lib/lithe/spec.tcl | specification $file line $start: the entry is not complete (a missing brace?) |
| 0901 | bin/lithe | end of script: the command starting at line $start is incomplete ([missing $chunk]) |
| 0902 | bin/lithe | any other Tcl error in the script (Tcl's own message: unknown command, wrong # args, ...) |
| 0903 | bin/lithe | cannot read the script |
| 0904 | bin/lithe | invoked "$what" outside of a loop |
| 0905 | bin/lithe | command returned bad code: $code |
| 1001 | lib/lithe/cmdargs.tcl | $cmd $arg is missing its value.   usage: [cmd_usage $cmd] |
| 1002 | lib/lithe/cmdargs.tcl | $cmd: unknown option $arg.   usage: [cmd_usage $cmd] |
| 1003 | lib/lithe/cmdargs.tcl | $cmd takes [expr {$min == $max ? $min : "$min..$max"}] positional argument(s), got $n ($argv).   usage: [cmd_usage $cmd] |
| 1004 | lib/lithe/cmdargs.tcl | $cmd $what '$value' is not a number. |
| 1005 | lib/lithe/cmdargs.tcl | $cmd $what '$value' is not an integer. |
| 1006 | lib/lithe/cmdargs.tcl | $cmd $what '$value' is not one of: [join $allowed {, }]. |
| 1101 | lib/lithe/design.tcl | cell $name is not defined (define_cell first) |
| 1102 | lib/lithe/design.tcl | no temperatures: call set_temperature_sweep first |
| 1103 | lib/lithe/design.tcl | cell $name is not in the kit's Liberty [dict get $k header_lib] |
| 1104 | lib/lithe/design.tcl | cell $name has no MACRO SIZE in $lef |
| 1201 | lib/lithe/commands.tcl | set_kit -vdd must be positive, got $vdd |
| 1301 | lib/lithe/commands.tcl | define_arc $name: $k is required.   usage: [::lithe::cmdargs::cmd_usage define_arc] |
| 1302 | lib/lithe/commands.tcl | define_arc $name $k $p: the cell has no $want pin $p (inputs: [lithe::design::pins $kc input]; outputs: [lithe::design::pins $kc output]) |
| 1303 | lib/lithe/commands.tcl | define_arc $name: arc $keys(-related_pin)->$keys(-pin) ($tt) is already defined |
| 1304 | lib/lithe/design.tcl | define_arc $cellname $name: output $pin has no function in the kit's Liberty |
| 1305 | lib/lithe/design.tcl | define_arc $cellname $name -when "$when": $p is not a side input of the arc (side inputs: [join [lsearch -all -inline -not -exact $inputs $related_pin] {, }]) |
| 1306 | lib/lithe/design.tcl | define_arc $cellname $name[expr {$when ne "" ? " -when "$when"" : ""}]: the arc is masked: $pin = $func does not depend on $related_pin[expr {$when ne "" ? " when $when" : ""}] |
| 1307 | lib/lithe/design.tcl | define_arc $cellname $name -timing_sense $sense: the function $pin = $func is $found in $related_pin[expr {[dict size $side] ? " with [lithe::func::when_string $side]" : ""}] |
| 1308 | lib/lithe/design.tcl | cell $cellname: the latch's enable "$en" is not a single pin; LITHE times latches enabled by one pin |
| 1309 | lib/lithe/design.tcl | define_arc $cellname $name -timing_type $type: the kit's Liberty gives the cell no latch group; $type arcs need one |
| 1310 | lib/lithe/design.tcl | define_arc $cellname $name -timing_type $type: the latch (data_in $d, enable [dict get $l enable], output $output) opens on the enable's $open edge and closes on its $close edge; this arc type is -related_pin [lindex $want 0] -pin [lindex $want 1] -timing_type [lindex $want 2] |
| 1311 | lib/lithe/commands.tcl | define_arc $name $keys(-related_pin)->$keys(-pin) -timing_type $tt: -timing_sense and -when belong to combinational arcs; a $tt arc's follow from the latch |
| 1401 | lib/lithe/commands.tcl | set_grid $name: give -from_kit or -index_1/-index_2, not both |
| 1402 | lib/lithe/commands.tcl | set_grid $name: $k is required without -from_kit |
| 1403 | lib/lithe/commands.tcl | set_grid $name $key: indices must be positive and increasing ($values) |
| 1404 | lib/lithe/commands.tcl | set_grid $name -from_kit: the kit's Liberty has no delay table for $name |
| 1405 | lib/lithe/commands.tcl | $cmd $name $key '$r': give two counts {n1 n2} >= 0 |
| 1406 | lib/lithe/commands.tcl | set_grid $name: give -constraint_index_1 and -constraint_index_2 together, without -constraint_refine |
| 1407 | lib/lithe/commands.tcl | $cmd $name $key '$r': index_$ix has [expr {$m + 1}] indices: give it one count >= 0, or $m counts >= 0, one per interval |
| 1408 | lib/lithe/commands.tcl | set_grid $name -constraint_loads: load $v pF is beyond the largest index_2 ($top pF), the output's max_capacitance |
| 1409 | lib/lithe/commands.tcl | set_grid $name -span '$sp': give {{slew_lo slew_hi} {load_lo load_hi}} |
| 1410 | lib/lithe/commands.tcl | set_grid $name -span: $ix's span $lo..$hi is not within its indices [lindex $idx 0]..[lindex $idx end] |
| 1501 | lib/lithe/commands.tcl | set_temperature_sweep: $k is required with -from/-to/-step |
| 1502 | lib/lithe/commands.tcl | set_temperature_sweep: need -step > 0 and -to >= -from |
| 1503 | lib/lithe/commands.tcl | set_temperature_sweep: the list of temperatures is empty |
| 1504 | lib/lithe/commands.tcl | set_temperature_sweep: $t C is at or below absolute zero (-273.15 C) |
| 1505 | lib/lithe/commands.tcl | set_temperature_sweep: temperature $t repeats $other |
| 1506 | lib/lithe/commands.tcl | set_temperature_sweep: $other C and $t C would both be written as the library for ${tag}C; give temperatures that differ in the first four decimals |
| 1601 | lib/lithe/commands.tcl | set_sim_option: '$name=$value' is not an ngspice option |
| 1701 | lib/lithe/commands.tcl | write_liberty: -dir is required |
| 1801 | lib/lithe/commands.tcl | verify: -dir is required |
| 1802 | lib/lithe/commands.tcl | verify: some figures miss their bound, nothing is signed off; see [dict get $r report] |
| 1803 | lib/lithe/commands.tcl | verify: $opt '$d' is not a list of keys and values |
| 1804 | lib/lithe/commands.tcl | verify: $opt lacks '$n' (it needs [join $need {, }]) |
| 1805 | lib/lithe/commands.tcl | verify: $opt $n [dict get $d $n] cannot be read |
| 1901 | lib/lithe/commands.tcl | report_interpolation: -dir is required |
| 1902 | lib/lithe/commands.tcl | report_interpolation -kit_corners '$corners': give two different temperatures (C), the corners the prediction is a line through |
| 1951 | lib/lithe/commands.tcl | report_monitor: $k is required.\n  usage: [::lithe::cmdargs::cmd_usage report_monitor] |
| 1952 | lib/lithe/commands.tcl | report_monitor -kit_temperatures '$kt': give temperatures (C) |
| 1953 | lib/lithe/commands.tcl | report_monitor: [llength $bad] path delay(s) of the run in $keys(-dir) are not within [format %g [expr {[dict get $R bound] * 100}]]% of the transistor-level runs (report $md) |
| 1961 | lib/lithe/commands.tcl | diff_run $k '$keys($k)': give a number >= 0 (percent or ps) |
| 1962 | lib/lithe/commands.tcl | diff_run -out $out: cannot write the TSV ($msg) |
| 2001 | lib/lithe/kit.tcl | nokit: LITHE does not know the kit '$name' (known: [join [array names known] {, }]); looked in $root |
| 2002 | lib/lithe/kit.tcl | set_kit -corner: corner '$corner' is not a .lib section of [dict get $k models] |
| 2003 | lib/lithe/kit.tcl | set_kit -models: cannot read model file $models |
| 2004 | lib/lithe/design.tcl | no kit selected: call set_kit first |
| 2005 | lib/lithe/kit.tcl | nokit: kit '$name' is not installed: $p is missing (looked in $root) |
| 2006 | lib/lithe/kit.tcl | nokit: PDK_ROOT is not set, so no kit '$name' can be looked for; set PDK_ROOT to the folder that holds $name (looked in: nothing) |
| 2007 | lib/lithe/kit.tcl | corner '$corner' has no statements in $libfile |
| 3001 | lib/lithe/extract.tcl | Magic failed to extract $cell (exit $code): magic [join $margs " "] (log $log) |
| 3002 | lib/lithe/extract.tcl | LVS of cell $cell: layout does not match the kit netlist (report $report) |
| 3003 | lib/lithe/extract.tcl | no layout for cell $cell: $mag is missing |
| 3004 | lib/lithe/extract.tcl | subckt $name not found in $path |
| 3005 | lib/lithe/extract.tcl | Magic's netlist for $cell has no subckt $cell (log $log) |
| 3006 | lib/lithe/extract.tcl | cell $cell has no subckt in the kit netlist $spice |
| 3007 | lib/lithe/extract.tcl | netlist mode '$mode' of cell $cell is none of extracted, rc and plain |
| 3008 | lib/lithe/extract.tcl | Magic tech file $src: only $hits of the [llength $device_resist] diffusion and diffusion-contact resistances found; the rc extraction cannot take the devices' own resistance out |
| 3009 | lib/lithe/extract.tcl | Netgen failed on the LVS of cell $cell (exit $code \| its report $report has no final result \| no report $report; log $nlog) |
| 3010 | lib/lithe/extract.tcl | the kit netlist $spice cannot be read |
| 3011 | lib/lithe/extract.tcl | kit netlist $spice line $n: subckt $cell has no .ends: the file is cut inside it |
| 3101 | lib/lithe/devices.tcl | $where: device [lindex $w 0]: $k=[dict get $params $k] is not a number |
| 3102 | lib/lithe/twins.tcl | cell $cell has no subckt in the kit netlist [lithe::extract::kit_netlist $kit] |
| 3103 | lib/lithe/twins.tcl | Liberty $lib: cell $cell arc $rp->$pname: a pin the twin $twin has no counterpart for |
| 3104 | lib/lithe/twins.tcl | Liberty $lib: no cell [expr {$ca eq {} ? $cell : $twin}] |
| 3105 | lib/lithe/twins.tcl | Liberty $lib: cell $cell arc $rp->$pname has no timing group $trp->$tp in its twin $twin |
| 3111 | lib/lithe/pullup.tcl | $where: no pfet joins output $out to a supply ([join $supplies {, }]) |
| 3112 | lib/lithe/pullup.tcl | $where: every pull-up path is off with the side inputs [list $side] |
| 3113 | lib/lithe/pullup.tcl | cell $cell is not in the kit's Liberty [dict get $kit header_lib] |
| 3114 | lib/lithe/pullup.tcl | Liberty $lib: cell $cell has no rise_transition for $related->$pin |
| 3115 | lib/lithe/pullup.tcl | $where: pull-up paths of different heights ($heights) conduct together |
| 4001 | lib/lithe/template.tcl | deck template $path is missing |
| 4002 | lib/lithe/template.tcl | deck template $path: field {{$missing}} has no value |
| 4003 | lib/lithe/deck.tcl | timing_sense $sense has no single output edge per input edge |
| 4101 | lib/lithe/cache.tcl | deck includes $path, which cannot be read |
| 4102 | lib/lithe/runner.tcl | ngspice is not on PATH |
| 4103 | lib/lithe/runner.tcl | ngspice failed on [llength $progress(failures)] deck(s):   [join $progress(failures) "   "] |
| 4104 | lib/lithe/cache.tcl | cache entry $path (deck $id): why it cannot stand for its deck; moved aside to cache/quarantine, the deck reruns (a note, not a stop) |
| 4105 | lib/lithe/runner.tcl | ngspice ($path) -v failed \| exited 0 without naming its version: '$out' |
| 4201 | lib/lithe/measure.tcl | measure $name failed: cell $cell, arc $arc, edge $edge, point $point, $cond (and the lines ngspice printed about it) |
| 4301 | lib/lithe/thresholds.tcl | Liberty $where has no numeric $a in its header |
| 4302 | lib/lithe/char.tcl | pg_pin $pin of [lindex [dict get $kitcell args] 0]: voltage_name '$vname' has no voltage_map |
| 4305 | lib/lithe/char.tcl | cell $cellname has no arcs: define_arc first |
| 4306 | lib/lithe/design.tcl | cell $name has no grid: set_grid first |
| 4307 | lib/lithe/char.tcl | characterize: no cell is defined (define_cell, define_arc and set_grid first) |
| 4308 | lib/lithe/thresholds.tcl | Liberty $where: slew_derate_from_library '$d' is not a positive number |
| 4309 | lib/lithe/char.tcl | two decks share the id $id |
| 4310 | lib/lithe/limits.tcl | '$s' is not a SPICE number |
| 4311 | lib/lithe/limits.tcl | $what: the deck asks for $n transient time points (tstop/tstep summed over its points), more than the cap of $max_tran_points; refused before any simulator starts |
| 4312 | lib/lithe/limits.tcl | cell $cellname: a grid of $n1 x $n2 = [expr {$n1 * $n2}] points per table is more than the cap of $max_grid_points |
| 4313 | lib/lithe/limits.tcl | cell $cellname arc $arcname point ($i1,$i2): input transition $slew ns is beyond the cell's max_transition $ms ns; refused before any simulator starts |
| 4314 | lib/lithe/limits.tcl | cell $cellname arc $arcname point ($i1,$i2): load $load pF is beyond the cell's max_capacitance $ml pF; refused before any simulator starts |
| 4315 | lib/lithe/procedures/pin_cap.tcl | cell $cell: the kit has no delay table whose grid the pin capacitance could be averaged over |
| 4320 | lib/lithe/bisect.tcl | $what: the relaxed end ([format %.4g [dict get $b hi]] ns) fails the criterion; the bisection does not bracket |
| 4321 | lib/lithe/bisect.tcl | $what: the failing end ([format %.4g [dict get $b lo]] ns) passes the criterion; the bisection does not bracket |
| 4322 | lib/lithe/latchprobe.tcl | cell [dict get $ctx cell]: the kit's Liberty has no [join $types /] table whose indices LITHE could run |
| 4323 | lib/lithe/latchprobe.tcl | cell [dict get $ctx cell]: the kit's $q table of [join $types /] uses template $name, which its header does not declare |
| 4324 | lib/lithe/latchsearch.tcl | $what: [format %.4g $nlo] ns passes the criterion and [format %.4g $nhi] ns, larger, fails: the criterion is not monotonic there and bisection cannot find its threshold |
| 4325 | lib/lithe/char.tcl | characterize: $waiting search(es) wait for results no other search will give (the order of the conditions they start from is circular) |
| 4326 | lib/lithe/latchsearch.tcl | $tag of [describe]: no relaxed run at its load to compare with |
| 4327 | lib/lithe/latchsearch.tcl | [describe], load $load: the relaxed run ([format %.4g $hi] ns) fails the criterion; no search of its entries can bracket |
| 4328 | lib/lithe/latchprobe.tcl | $what: probe $tag ended before its settled level, neither failed early nor with the latch resolved to the value it must end at |
| 4330 | lib/lithe/latchstate.tcl | cell [dict get $ctx cell]: its netlist ([dict get $net netlist]) has [llength $found] feedback loop(s) among its transistors (...); a latch's stored value needs exactly one |
| 4331 | lib/lithe/latchstate.tcl | cell [dict get $ctx cell]: storing $v with the latch transparent, [dict get $m what edge] is at [format %.4f $x] V, not at a rail: [dict get $m what cond] |
| 4332 | lib/lithe/latchstate.tcl | cell [dict get $ctx cell]: transient [dict get $m name] starts with [dict get $m what edge] at [format %.4f $x] V, not [lithe::deck::num $want] V (the operating point is not the stored value its .nodeset asks for): [dict get $m what cond] |
| 4333 | lib/lithe/latchstate.tcl | cell [dict get $ctx cell]: loop node $n is at [lithe::deck::num $a] V whether the latch stores 0 or 1: it does not hold the state |
| 5001 | lib/lithe/liberty.tcl | Liberty $file line $line: cannot read text: [string range $text $pos [expr {$pos+30}]] |
| 5002 | lib/lithe/liberty.tcl | Liberty $file line $line: unterminated comment |
| 5003 | lib/lithe/liberty.tcl | Liberty $F: unexpected end of file (wanted $expect) inside $group ($args) of line $line > ... (the groups the file was cut inside) |
| 5004 | lib/lithe/liberty.tcl | Liberty $F line [lindex $t 2]: expected $expect, found '[lindex $t 1]' |
| 5005 | lib/lithe/liberty.tcl | Liberty: cannot read $path |
| 5006 | lib/lithe/liberty.tcl | Liberty $path: no library group |
| 5007 | lib/lithe/liberty.tcl | Liberty $F: unexpected end of file inside $group ($args) of line $line > ... (the groups the file was cut inside) |
| 5008 | lib/lithe/liberty.tcl | Liberty $F line [lindex $t 2]: unmatched '\}' |
| 5009 | lib/lithe/liberty.tcl | Liberty: cannot read $path |
| 5010 | lib/lithe/liberty.tcl | Liberty $where: time_unit '$u' not understood |
| 5011 | lib/lithe/liberty.tcl | Liberty $where: capacitive_load_unit '$n $unit' not understood |
| 5012 | lib/lithe/liberty.tcl | Liberty $path line $line0: cell $cell is cut: the file ends before the group's closing brace |
| 5013 | lib/lithe/liberty.tcl | Liberty $path: no cell $cell, and the file is cut: it ends inside a group ($no '{', $nc '}') |
| 5101 | lib/lithe/libwrite.tcl | write_liberty: no cell is defined |
| 5102 | lib/lithe/delaytab.tcl | cell [dict get $ctx cell]: the kit gives no delay table template to follow |
| 5103 | lib/lithe/libwrite.tcl | write_liberty -dir $dir: cannot make the output folder ($msg); the characterised tables are kept in the cache, a rerun with another -dir replays them |
| 5104 | lib/lithe/libwrite.tcl | write_liberty: cannot write $path ($msg) |
| 5105 | lib/lithe/libwrite.tcl | write_liberty: cell $c has no tables for [lithe::cond::key $cond] as now defined (kit, arcs, grid, options or sweep changed since characterize, or characterize not run); run characterize |
| 5201 | lib/lithe/func.tcl | empty Boolean expression "$expr". |
| 5202 | lib/lithe/func.tcl | "$expr": unexpected "$bad" at character [expr {$i + 1}]. |
| 5203 | lib/lithe/func.tcl | "[dict get $s expr]": "(" at character $pos is never closed: found [where [tok s]]. |
| 5204 | lib/lithe/func.tcl | "$expr": ")" without a matching "(", [where [tok s]]. |
| 5205 | lib/lithe/func.tcl | "[dict get $s expr]": operand missing$after, found [where $t]. |
| 5206 | lib/lithe/func.tcl | variable $v has no value in the assignment {$assignment}. |
| 5207 | lib/lithe/func.tcl | function "$func" uses $v, which is neither the pin $pin nor among {$names}. |
| 5208 | lib/lithe/func.tcl | when "$when" is not a conjunction of pins and negated pins. |
| 5209 | lib/lithe/func.tcl | when "$when" asks for $name both 1 and 0. |
| 6003 | lib/lithe_verify/libinfo.tcl | library $name ($path): no temperature or voltage in operating_conditions |
| 6005 | lib/lithe_verify/libinfo.tcl | $path: cell $cname pg_pin $p has no voltage_map for '$vn' |
| 6006 | lib/lithe_verify/libinfo.tcl | $path: cell $cname pin $pname: $a '$v' is not a number |
| 6007 | lib/lithe_verify/libinfo.tcl | $path: cell $cname pin $pname: $q value '$v' is not a number |
| 6008 | lib/lithe_verify/libinfo.tcl | $path: cell $cname pin $pname: $ttype $q value '$v' is not a number |
| 6009 | lib/lithe_verify/libinfo.tcl | $path: cell $cname pin $pname: max_capacitance '$mc' is not a number |
| 6012 | lib/lithe_verify/vdeck.tcl | timing_sense '$sense' cannot be checked by edge |
| 6013 | lib/lithe_verify/vdeck.tcl | [dict get $info path]: cell $cellname arc $rp->$pin: the output's function $func does not depend on $rp[expr {$when ne "" ? " when $when" : ""}] |
| 6014 | lib/lithe_verify/vdeck_delay.tcl | verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin] point $tag input $in_edge at [dict get $info temp] C: measure $m failed |
| 6015 | lib/lithe_verify/vdeck_delay.tcl | verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin] point $tag at [dict get $info temp] C: output at [format %.3f [dict get $values ${name}_v0]] V, not [format %.2f $v_start] V, when the input edge starts |
| 6016 | lib/lithe_verify/vdeck.tcl | $what: the deck asks for [expr {round($n)}] transient time points, more than the cap of $max_points; refused before any simulator starts |
| 6017 | lib/lithe_verify/vdeck_cap.tcl | verify [dict get $info name]: cell $cellname pin $pin point $tag $edge at [dict get $info temp] C: the constant current did not swing the pin rail to rail (measure ${name}_t failed) |
| 6018 | lib/lithe_verify/vdeck_delay.tcl | verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin] point $tag at [dict get $info temp] C: the latch's loop node $node at [format %.3f [dict get $values $m]] V, not [format %.2f $level] V, when the input edge starts |
| 6019 | lib/lithe_verify/loops.tcl | $what: no loop nodes for the netlist [dict get $net netlist]; the verifier's prepare step (lithe_verify::loops::prepare) finds them before any latch deck |
| 6020 | lib/lithe_verify/verify.tcl | verify: the manifest lists $file, which is not in $dir |
| 6021 | lib/lithe/record.tcl | $who: no manifest in $dir ($p): write_liberty writes one beside the libraries |
| 6022 | lib/lithe/record.tcl | $who: manifest $p line $n: '$line' is not a key and a value |
| 6023 | lib/lithe/record.tcl | $who: manifest $p lacks '$k' |
| 6024 | lib/lithe/record.tcl | $who: manifest $p is of format '[dict get $m format]', not $format |
| 6025 | lib/lithe_verify/checks/unseen.tcl | verify [dict get $info name]: cell $cellname arc [arc_label $arc]: no run at point $t ($s, $c) |
| 6026 | lib/lithe/record.tcl | $who: manifest $p: '$k' is not a dict[expr {[llength $need] ? " of [join $need {, }]" : " of keys and values"}] |
| 6027 | lib/lithe/record.tcl | $who: manifest $p: library $file has no condition {corner vdd temp} |
| 6028 | lib/lithe/record.tcl | $who: manifest $p: cell $cell has no netlist_mode and netlist_sha256 |
| 6030 | lib/lithe_verify/checks/signoff.tcl | verify: check $name leaves [dict get $m cell] out for a miss of '[dict get $m gate]', which is not an accuracy gate of the specification ([join $gates {, }]) |
| 6031 | lib/lithe_verify/checks/signoff.tcl | verify: cannot make the folder of the signed-off libraries $shown ($msg) |
| 6032 | lib/lithe_verify/checks/signoff.tcl | verify: no cell group $cell in a library that holds it |
| 6039 | lib/lithe_verify/loops.tcl | verify [dict get $info name]: cell $cellname ($mode netlist) at [dict get $info temp] C: loop node $n with the latch transparent and the data giving $b: the state deck printed no level (its output: ...) |
| 6040 | lib/lithe_verify/loops.tcl | verify [dict get $info name]: cell $cellname: the latch's data_in [dict get $latch data_in] is never $b with its enable [dict get $latch enable] active |
| 6041 | lib/lithe_verify/vdeck.tcl | [dict get $info path]: cell $cellname arc $rp->$pin[expr {$when ne "" ? " when $when" : ""}]: a combinational arc of a latch needs its enable [dict get $latch enable] active, which this arc contradicts |
| 6042 | lib/lithe_verify/vdeck_delay.tcl | [dict get $info path]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin]: timing_type $ttype has no deck in the verifier |
| 6043 | lib/lithe_verify/vdeck_delay.tcl | $what: the cell has no latch that $rp opens on its $open_edge (latch: [expr {[dict size $latch] ? "enable [dict get $latch enable]" : "none"}]) |
| 6044 | lib/lithe_verify/vdeck_delay.tcl | $what: the latch's data_in [dict get $latch data_in] is never $b with {[dict get $arc when]} held |
| 6045 | lib/lithe_verify/vdeck_delay.tcl | $what: the output's function [dict get $cell functions $pin] does not follow the latch's state [dict get $latch state] |
| 6046 | lib/lithe_verify/loops.tcl | verify [dict get $info name]: cell $cellname, netlist $path: no feedback loop, or N feedback loops (their nets), in subckt $subckt; a latch has one |
| 6047 | lib/lithe_verify/loops.tcl | verify [dict get $info name]: cell $cellname, netlist $path: no MOSFET in subckt $subckt (M lines, or X lines of an nfet or pfet model) |
| 6048 | lib/lithe_verify/loops.tcl | verify [dict get $info name]: cell $cellname ($mode netlist) at [dict get $info temp] C: loop node $n with the latch transparent and the data giving $b: [format %.4f $v] V, not within 1% of VDD of a rail ([format %g $vdd] V) |
| 6049 | lib/lithe_verify/loops.tcl | verify [dict get $info name]: cell $cellname ($mode netlist): loop node $n sits at VDD or ground whichever value the latch stores; it cannot set the state |
| 6050 | lib/lithe_verify/vdeck_cap.tcl | verify [dict get $info name]: cell $cellname pin $pin point $tag $edge at [dict get $info temp] C: measure $m ($what when the current starts) failed |
| 6051 | lib/lithe_verify/vdeck_cap.tcl | verify [dict get $info name]: cell $cellname pin $pin point $tag $edge at [dict get $info temp] C: $what (the latch's loop node N, or output O) at [format %.3f $v] V, not [format %.2f $want] V, when the current starts: the run does not start from the state it was built for |
| 6101 | lib/lithe_verify/tools.tcl | signoff: cannot read Liberty file $lib |
| 6102 | lib/lithe/tool.tcl | $name ($cmd) is not on PATH |
| 6104 | lib/lithe/tool.tcl | cannot run $name ([lindex $cmd 0]): $msg |
| 6105 | lib/lithe_verify/checks/synth.tcl | signoff: $lib has no closing brace |
| 6106 | lib/lithe_verify/tools.tcl | signoff: run folder '$d' has white space; set LITHE_WORK elsewhere |
| 6110 | lib/lithe_verify/checks/latch_path.tcl | signoff: $ref has no cell $latch_cell to time a latch path on |
| 6111 | lib/lithe_verify/checks/latch_path.tcl | verify -latch_path: [dict get $design verilog] has no instance $inst in module $top |
| 6112 | lib/lithe_verify/checks/latch_path.tcl | verify -latch_path: the design's $k $f cannot be read |
| 6201 | lib/lithe_verify/sta_query.tcl | sta_query: sta reported '$line' (log $log) |
| 6202 | lib/lithe_verify/sta_query.tcl | sta_query: Liberty $lib is not readable. |
| 6203 | lib/lithe_verify/sta_query.tcl | sta_query: no points given for [lrange $query 0 2]. |
| 6205 | lib/lithe_verify/sta_query.tcl | sta_query: $why (log $log) |
| 6206 | lib/lithe_verify/sta_query.tcl | sta_query: load on [lindex $queries $q 2] is $cap pF, not the $c pF set (wire load?) (log $log) |
| 6207 | lib/lithe_verify/sta_query.tcl | sta_query: point '$pt' is not {slew_ns load_pf}. |
| 6208 | lib/lithe_verify/sta_query.tcl | sta_query: sta run incomplete (exit $rc, LITHE_DONE $n for N queries \| no LITHE_DONE line) (log $log) |
| 6209 | lib/lithe_verify/sta_query.tcl | sta_query: result lines out of order: LITHE_PT $q $idx after N of the M points of query $q (log $log) |
| 6210 | lib/lithe_verify/sta_query.tcl | sta_query: $seen of $total points came back (log $log) |
| 6211 | lib/lithe_verify/sta_query.tcl | sta_query: unparsed line '$line' (log $log): a clean run prints its LITHE_PT lines and LITHE_DONE alone |
| 6301 | lib/lithe_verify/plant.tcl | plant: arc $ai of $cellname not found |
| 6302 | lib/lithe_verify/plant.tcl | plant: no $q table in the arc |
| 6303 | lib/lithe_verify/plant.tcl | plant: $q has no values |
| 6304 | lib/lithe_verify/plant.tcl | plant: pin $pin of $cellname has no $attr |
| 6305 | lib/lithe_verify/plant.tcl | plant: the arc has no unate timing_sense |
| 6401 | lib/lithe_verify/latchstim.tcl | verify [dict get $info name]: cell $cellname pin [dict get $con pin]: timing_type $t has no criterion in doc/latch-criterion.md (setup_falling, hold_falling, min_pulse_width) |
| 6402 | lib/lithe_verify/latchstim.tcl | verify [dict get $info name]: cell $cellname has setup, hold or pulse-width tables but no latch group: the criterion is a latch's |
| 6403 | lib/lithe_verify/latchstim.tcl | verify [dict get $info name]: cell $cellname: the latch's enable or data_in '$p' is not an input pin (inputs [dict get $cell inputs]); the criterion needs an active-high enable pin |
| 6404 | lib/lithe_verify/latchstim.tcl | verify [dict get $info name]: cell $cellname: inputs [join $others {, }] besides the latch's enable and data; the criterion gives them no level |
| 6405 | lib/lithe_verify/latchstim.tcl | verify [dict get $info name]: cell $cellname: no output whose function is the latch's state [join $st {, }] |
| 6406 | lib/lithe_verify/latchstim.tcl | $where: no delay table with loads; the lightest load on $out is the smallest index_2 of the cell's delay tables |
| 6407 | lib/lithe_verify/probes.tcl | verify [dict get $info name]: cell $cellname pin [dict get $con pin]: min_pulse_width $q (a low pulse) has no criterion in doc/latch-criterion.md |
| 6408 | lib/lithe_verify/probes.tcl | verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: measure ${name}_$m failed |
| 6409 | lib/lithe_verify/probes.tcl | verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] at [dict get $info temp] C: the relaxed run ([dict get $p stim note]) leaves the output at [format %.3f $qe] V, not within [expr {$level * 100}]% of VDD of [format %.2f [dict get $p target]] V: the deck cannot judge the criterion |
| 6410 | lib/lithe_verify/plant.tcl | plant: no [dict get $con timing_type] group on pin [dict get $con pin] of $cellname |
| 6411 | lib/lithe_verify/probes.tcl | verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: the output or the latch's loop node $node at [format %.3f $got] V, not [format %.2f $v] V, when the first edge starts |
| 6412 | lib/lithe_verify/probes.tcl | verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: measure $m of its starting level failed |
| 6413 | lib/lithe_verify/latchstim.tcl | $where: output $out has no max_capacitance; the constraints must hold up to it, the heaviest load checked |
| 6414 | lib/lithe_verify/latchstim.tcl | [dict get $info path]: cell $cellname [dict get $con timing_type] [arc_name $con] $q: $a '$text' does not give a load for each of the table's [llength $tab]x[llength [lindex $tab 0]] entries (rows by index_1, separated by ';'); the check at value - margin runs at the ruling load |
| 6501 | lib/lithe_verify/registry.tcl | verify: check $name registers no $k |
| 6502 | lib/lithe_verify/registry.tcl | verify: check $name registers '$k', which is not a step ([join $steps {, }]) or an attribute (order, title) |
| 6503 | lib/lithe_verify/rounds.tcl | verify: checks [dict get $seen $id] and $name both have a deck $id |
| 6601 | lib/lithe_verify/interp_run.tcl | report_interpolation: the manifest of $dir lists $file, which is not there |
| 6602 | lib/lithe_verify/interp_run.tcl | report_interpolation: the run in $dir has no library at $t C (it has [join [lmap l $libs { format %g [lindex $l 0] }] {, }] C) |
| 6603 | lib/lithe_verify/interp_run.tcl | report_interpolation: $an has $cell $arc[expr {$when ne "" ? " when $when" : ""}] $q, which $bn lacks: the audit compares the same tables at every temperature |
| 6604 | lib/lithe_verify/interp_run.tcl | report_interpolation: $cell $arc $q: $ix of $name ($y) is not that of $rname ($x); the audit compares entry by entry, with no table interpolation |
| 6605 | lib/lithe_verify/interp_run.tcl | report_interpolation: the plot script [lithe::provenance::rel $plot_script] exited $code: [string trim [lithe::tool::read_log $log]] |
| 6606 | lib/lithe_verify/interp_run.tcl | report_interpolation: the plot script exited 0 but wrote no $n in $out; its output: [string trim [lithe::tool::read_log $log]] |
| 6607 | lib/lithe_verify/interp_run.tcl | report_interpolation: the run in $dir has libraries at [join [lmap l $libs { lindex $l 0 }] { and }] C alone: no temperature besides the corners to compare |
| 6801 | lib/lithe_verify/verilog.tcl | verilog: $path is not readable |
| 6802 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: '[string range $s 0 60]' where a module should start |
| 6803 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: module $name is defined twice |
| 6804 | lib/lithe_verify/verilog.tcl | verilog: $path module $cur: port $p has no input or output declaration |
| 6805 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: '$n' in a $kind declaration is not a plain net name (no buses here) |
| 6806 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: $kind $n is not in module $cur's port list |
| 6807 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: '[string range $s 0 60]' is not a declaration or a cell instance with named connections |
| 6808 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: instance $inst: connection '$c' is not .PIN(net) with a net or 1'b0/1'b1 |
| 6809 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: instance $inst connects pin $pin twice |
| 6810 | lib/lithe_verify/verilog.tcl | verilog: $path line $line: instance $inst is defined twice in module $cur |
| 6811 | lib/lithe_verify/verilog.tcl | verilog: $path: module $cur has no endmodule |
| 6812 | lib/lithe_verify/verilog.tcl | verilog: $path line [dict get $i line]: instance [dict get $i name] pin $pin: net $net is not declared in module $m |
| 6820 | lib/lithe_verify/monitor_decks.tcl | monitor: $what: cell $cellname is not in [dict get $info path] |
| 6821 | lib/lithe_verify/monitor_decks.tcl | monitor: [dict get $info path]: pg_pin $p is at [dict get $lv $p] V in one cell and $v V in $c; one deck cannot hold both |
| 6822 | lib/lithe_verify/monitor_decks.tcl | monitor: $what: input $p of $name ($cellname) is not connected |
| 6823 | lib/lithe_verify/monitor_ring.tcl | monitor: the ring's cell $cellname has inputs {$ins} and outputs {$outs}; a ring stage needs one of each |
| 6824 | lib/lithe_verify/monitor_ring.tcl | monitor: the ring's cell $cellname: $out = [dict get $cell functions $out] does not invert $in; a ring of an odd number of stages needs an inverting cell |
| 6825 | lib/lithe_verify/monitor_ring.tcl | monitor: [dict get $info path]: cell $cellname has no timing arc from $in |
| 6826 | lib/lithe_verify/monitor_ring.tcl | monitor: the ring's stages '$n' is not an odd count of at least 3 |
| 6827 | lib/lithe_verify/monitor_ring.tcl | monitor: $what: the ring's cycles differ by more than 0.1% ([g $p] s against a mean of [g $period] s): it has not settled |
| 6828 | lib/lithe_verify/monitor_ring.tcl | monitor: $what: stage $k's output does not follow its input's $idir within half a period |
| 6829 | lib/lithe_verify/monitor_ring.tcl | monitor: $what: the stages' delays add up to [g [expr {$sum(rise) + $sum(fall)}]] s, not the period [g $period] s |
| 6830 | lib/lithe_verify/monitor_path.tcl | monitor: $what: $input is not an input port of the module |
| 6831 | lib/lithe_verify/monitor_path.tcl | monitor: $what: the end $end is no connected pin of an instance of the module |
| 6832 | lib/lithe_verify/monitor_path.tcl | monitor: $what: the end $end is neither an output port nor INSTANCE/PIN |
| 6833 | lib/lithe_verify/monitor_path.tcl | monitor: $what: no chain of cells leads from $input to $end |
| 6834 | lib/lithe_verify/monitor_path.tcl | monitor: $what: side input $s of $name ([dict get $i cell]) is not connected, or is the net $c; a path's side inputs are tied to constants |
| 6835 | lib/lithe_verify/monitor_path.tcl | monitor: $what: $name ([dict get $i cell]): $out = $func does not depend on $pin with its side inputs at {$side}; the ties block the path |
| 6836 | lib/lithe_verify/monitor_path.tcl | monitor: $what: no netlist for cell $c |
| 6837 | lib/lithe_verify/monitor_path.tcl | monitor: $what: wire_load names $n, which is no net of the module |
| 6838 | lib/lithe_verify/monitor_path.tcl | monitor: $what: load names $p, which is no output port of the module |
| 6839 | lib/lithe_verify/monitor_path.tcl | monitor: $what: after the input's $edge the path's end is at [g $v] V, not settled at [g $want] V |
| 6850 | lib/lithe_verify/sta_path.tcl | monitor: OpenSTA's input $f is not readable |
| 6851 | lib/lithe_verify/sta_path.tcl | monitor: sta on $top with [file tail $lib] reported '$line' (log $log) |
| 6852 | lib/lithe_verify/sta_path.tcl | monitor: sta on $top with [file tail $lib] did not finish (exit $rc) (log $log) |
| 6853 | lib/lithe_verify/sta_path.tcl | monitor: sta $what: unparsed line '[string range $l 0 100]' |
| 6854 | lib/lithe_verify/sta_path.tcl | monitor: sta $what: no path from $input ($edge) to $end |
| 6855 | lib/lithe_verify/sta_path.tcl | monitor: sta $what: the $edge path runs from [lindex $pts 0 0] to [lindex $pts end 0], not from $input to $end |
| 6856 | lib/lithe_verify/sta_path.tcl | monitor: sta $what: the $edge path's last arrival [lindex $pts end 2] is not its data arrival time [dict get $out $edge delay] |
| 6858 | lib/lithe_verify/monitor.tcl | monitor: $path: its Verilog [dict get $S verilog] is not readable |
| 6859 | lib/lithe_verify/monitor.tcl | monitor: $path: path $p: its SDC $sdc is not readable |
| 6860 | lib/lithe_verify/monitor.tcl | monitor: the circuits' spec $path is not readable |
| 6861 | lib/lithe_verify/monitor.tcl | monitor: $path is not a list of keys and values |
| 6862 | lib/lithe_verify/monitor.tcl | monitor: $path has no '$k' |
| 6863 | lib/lithe_verify/monitor.tcl | monitor: $path: the ring has no '$k' |
| 6864 | lib/lithe_verify/monitor.tcl | monitor: $path: the ring's wire_load '[dict get $S ring wire_load]' is not a capacitance (pF) |
| 6865 | lib/lithe_verify/monitor.tcl | monitor: $path names no path |
| 6866 | lib/lithe_verify/monitor.tcl | monitor: $path: path $p has no '$k' |
| 6867 | lib/lithe_verify/monitor.tcl | monitor: $path: path $p: $k '[dict get $P $k]' is not a time (ns) of at least 0 |
| 6868 | lib/lithe_verify/monitor.tcl | monitor: $path: path $p: $k is not a list of nets and capacitances |
| 6869 | lib/lithe_verify/monitor.tcl | monitor: $path: path $p: $k of $n '$c' is not a capacitance (pF) |
| 6870 | lib/lithe_verify/monitor.tcl | monitor: path $p has no module $p in [dict get $S verilog] |
| 6871 | lib/lithe_verify/monitor.tcl | monitor: the manifest lists $file, which is not in $dir |
| 6872 | lib/lithe_verify/monitor.tcl | monitor: cell $c of the monitor's circuits is not in the run $dir (its manifest lists [join [dict keys [dict get $M cells]] {, }]) |
| 6873 | lib/lithe_verify/monitor.tcl | monitor: cell $c: the netlist [dict get $net netlist] is not the one the libraries came from (sha256 [dict get $net sha256], the manifest's [dict get $mc netlist_sha256]) |
| 6874 | lib/lithe_verify/monitor.tcl | monitor: the kit's library at [format %g $t] C ($klib) is not readable |
| 6875 | lib/lithe_verify/monitor_judge.tcl | monitor: $what has no value at [format %g $ref] C, the growth's reference |
| 6876 | lib/lithe_verify/monitor_plant.tcl | monitor: plant: cell $cellname is not in $file |
| 6877 | lib/lithe_verify/monitor_report.tcl | report_monitor: the plot script [lithe::provenance::rel $plot_script] exited $code: [string trim [lithe::tool::read_log $log]] |
| 6878 | lib/lithe_verify/monitor_report.tcl | report_monitor: the plot script exited 0 but wrote no growth.png in $out; its output: [string trim [lithe::tool::read_log $log]] |
| 6901 | lib/lithe_verify/diff_entries.tcl | diff_run: library $path: cell $cell holds two $q tables of $rp->$pin ($tt, when $when): one key, two values |
| 6902 | lib/lithe_verify/diff_entries.tcl | diff_run: library $path: cell $cell $what: '$v' is not a number |
| 6903 | lib/lithe_verify/diff_run.tcl | diff_run: run folder $dir does not exist |
| 6904 | lib/lithe_verify/diff_run.tcl | diff_run: the run record of $dir lists $file, which is not in $dir |
| 6905 | lib/lithe_verify/diff_run.tcl | diff_run: library $path: its operating condition gives $q '$value', its run record $cond |
| 6906 | lib/lithe_verify/diff_entries.tcl | diff_run: library $path: cell $cell holds two values of $what: one key, two values |
| 6907 | lib/lithe_verify/diff_run.tcl | diff_run: the run record of $dir lists $file_1 and $file at one condition ($key): which to compare is not known |
