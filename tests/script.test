source [file join [file dirname [file normalize [info script]]] testlib.tcl]
# bin/lithe on a user's script: every failure is one numbered message on
# stderr naming the script file and line ("lithe: SCRIPT:LINE: Error NNNN:
# ..."), once, without a stack trace (but with one under -debug); exit 1.
# None of these scripts gets as far as a simulation.

set dir [test_dir script]

# Run bin/lithe with args in $dir; returns {exit stdout stderr}.
proc lithe_exec {args} {
    global dir
    set errfile [file join $dir stderr.txt]
    in_dir $dir {
        set rc [catch {exec tclsh [file join $::root bin lithe] {*}$args 2> $errfile} out opts]
    }
    set err [read_text $errfile]
    file delete $errfile
    if {$rc} {
        # exec's own note, not the program's output
        regsub {\n?child process exited abnormally$} $out "" out
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error: $out"}]
    }
    return [list $rc $out $err]
}

# Write a script named name in $dir and run it (bin/lithe ?-debug? name).
# Returns {exit N trace stderr}: N how many times message appears in stdout
# and stderr together, trace 1 when any stack-trace text appears.
proc run_script {name text message args} {
    global dir
    write_script $dir $name $text
    lassign [lithe_exec {*}$args $name] rc out err
    return [list $rc [times $message $out$err] [has_trace $out$err] [string trimright $err \n]]
}

proc times {what text} {
    return [regexp -all -- "***=$what" $text]
}

proc has_trace {text} {
    return [regexp {while executing|invoked from within|\(procedure "|\(file "|"foreach" body} $text]
}

test script-1 {a foreach missing its close-brace: Error 0901 naming the line where it starts} -body {
    run_script brace.tcl "puts {line 1}\nset n 0\nforeach t {25 100} \{\n    incr n\n    puts \"temperature \$t\"\nputs after\n" "Error 0901"
} -result {1 1 0 {lithe: brace.tcl:3: Error 0901: end of script: the command starting at line 3 is incomplete (missing close-brace)}}

test script-1.1 {the commands before the incomplete one ran; their output is on stdout} -body {
    write_script $dir brace.tcl "puts {line 1}\nforeach t {25 100} \{\n    puts \$t\n"
    lassign [lithe_exec brace.tcl] rc out err
    list $rc $out [times "line 1" $err]
} -result {1 {line 1} 0}

test script-1.2 {a missing close-bracket and a missing close-quote are named} -body {
    list [lindex [run_script bracket.tcl "set a 1\nset b \[list 1 \\\n  2\nputs \$b\n" "Error 0901"] 3] \
        [lindex [run_script quote.tcl "set a 1\n\nputs \"abc\nputs x\n" "Error 0901"] 3]
} -result {{lithe: bracket.tcl:2: Error 0901: end of script: the command starting at line 2 is incomplete (missing close-bracket)} {lithe: quote.tcl:3: Error 0901: end of script: the command starting at line 3 is incomplete (missing close-quote)}}

test script-2 {an unknown command: Error 0902 with Tcl's message at its line} -body {
    run_script unknown.tcl {set a 1
set b 2
# a comment
no_such_command 1 2
puts never
} "invalid command name"
} -result {1 1 0 {lithe: unknown.tcl:4: Error 0902: invalid command name "no_such_command"}}

test script-2.1 {the commands after the failing one do not run} -body {
    lassign [lithe_exec unknown.tcl] rc out err
    list $rc [string match *never* $out]
} -result {1 0}

test script-2.2 {wrong # args is Error 0902 too} -body {
    run_script args.tcl "\n\nset a 1 2 3\n" "wrong # args"
} -result {1 1 0 {lithe: args.tcl:3: Error 0902: wrong # args: should be "set varName ?newValue?"}}

test script-2.3 {break or continue outside a loop: Error 0904; a bad return code: Error 0905} -body {
    list [lindex [run_script brk.tcl "set a 1\nbreak\n" "Error 0904"] 3] \
        [lindex [run_script code.tcl "set a 1\nreturn -code 7\n" "Error 0905"] 3]
} -result {{lithe: brk.tcl:2: Error 0904: invoked "break" outside of a loop} {lithe: code.tcl:2: Error 0905: command returned bad code: 7}}

test script-3 {an error on line 3 of a foreach body that starts on line 2 is reported at line 4} -body {
    run_script body.tcl {set total 0
foreach t {25 100} {
    incr total $t
    set r [expr {$total / 0}]
}
} "divide by zero"
} -result {1 1 0 {lithe: body.tcl:4: Error 0902: divide by zero}}

test script-3.1 {an unknown command in a foreach inside an if, after a continued line} -body {
    run_script nested.tcl "set temps {25 100}\nif {\[llength \$temps\] > 1} \{\n    foreach t \$temps \{\n        set label \[format {%s C} \\\n            \$t\]\n\n        no_such_step \$label\n    \}\n\}\n" "invalid command name"
} -result {1 1 0 {lithe: nested.tcl:7: Error 0902: invalid command name "no_such_step"}}

test script-3.2 {an error in a procedure is reported at the script line that calls it} -body {
    run_script proc.tcl {proc half {x} {
    return [expr {$x / 0}]
}
set a 1
foreach v {1 2} {
    puts [half $v]
}
} "divide by zero"
} -result {1 1 0 {lithe: proc.tcl:6: Error 0902: divide by zero}}

test script-4 {a LITHE error keeps its number and message, once, at its line} -body {
    run_script opt.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25} -bogus 3\n" "Error 1002"
} -match glob -result {1 1 0 {lithe: opt.tcl:2: Error 1002: set_temperature_sweep: unknown option -bogus.
  usage: set_temperature_sweep *}}

test script-4.1 {the message is not wrapped in another number} -body {
    write_script $dir opt.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25} -bogus 3\n"
    lassign [lithe_exec opt.tcl] rc out err
    list [times "Error " $out$err] [times "unknown option -bogus" $out$err] [times "usage:" $out$err]
} -result {1 1 1}

test script-4.2 {an unknown kit: Error 2001 at its line} -body {
    run_script nokit.tcl "puts start\nset_kit nokit -corner tt -vdd 1.8\nputs never\n" "Error 2001"
} -match glob -result {1 1 0 {lithe: nokit.tcl:2: Error 2001: nokit: *nokit*}}

test script-4.3 {a LITHE error inside a loop body names the body's line} -body {
    run_script loop.tcl "set_kit sky130A -corner tt -vdd 1.8\nforeach t {25 x} \{\n    puts \$t\n    set_temperature_sweep \[list \$t\]\n\}\n" "Error 1004"
} -match glob -result {1 1 0 {lithe: loop.tcl:4: Error 1004: set_temperature_sweep temperature 'x' is not a number.}}

test script-5 {-debug adds the stack trace after the one message} -body {
    write_script $dir unknown.tcl "set a 1\nset b 2\n# a comment\nno_such_command 1 2\n"
    lassign [lithe_exec -debug unknown.tcl] rc out err
    list $rc [string first "lithe: unknown.tcl:4: Error 0902: invalid command name \"no_such_command\"\n" $err] \
        [regexp {while executing|invoked from within} $err] [times "Error 0902" $err] \
        [string match {*(file "unknown.tcl" line 4)*} $err]
} -result {1 0 1 1 1}

test script-5.1 {-debug with a LITHE error: the message once, then the trace} -body {
    write_script $dir opt.tcl "set_kit sky130A -corner tt -vdd 1.8\nset_temperature_sweep {25} -bogus 3\n"
    lassign [lithe_exec -debug opt.tcl] rc out err
    list $rc [string first "lithe: opt.tcl:2: Error 1002: " $err] [has_trace $err] [times "lithe: opt.tcl:2:" $err]
} -result {1 0 1 1}

test script-6 {a top-level return ends the script normally; the rest does not run} -body {
    write_script $dir ret.tcl "puts one\nif {1} {\n    return\n}\nputs two\nno_such_command\n"
    lithe_exec ret.tcl
} -result {0 one {}}

test script-6.1 {a plain return line} -body {
    write_script $dir ret2.tcl "puts one\nreturn\nputs two\n\}\n"
    lithe_exec ret2.tcl
} -result {0 one {}}

test script-7 {a missing script file: Error 0903} -body {
    lassign [lithe_exec no_such_script.tcl] rc out err
    list $rc $out [string trimright $err \n]
} -result {2 {} {lithe: no_such_script.tcl: Error 0903: cannot read the script}}

test script-8 {wrong argument count: usage} -body {
    lassign [lithe_exec a.tcl b.tcl] rc out err
    list $rc [string match "usage: lithe *" $err]
} -result {2 1}

test script-9 {a script that succeeds: its output on stdout, nothing on stderr, info script is the script} -body {
    write_script $dir fine.tcl "set_kit sky130A -corner tt -vdd 1.8\nputs \[info script\]\n"
    lassign [lithe_exec fine.tcl] rc out err
    list $rc [lindex [split $out \n] end] $err
} -result {0 fine.tcl {}}

file delete -force $dir
cleanupTests
