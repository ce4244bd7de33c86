# The process kit: where it lies, its model library, the reference Liberty
# whose header LITHE reuses, and a trimmed model include per netlist.
package provide lithe::kit 0.1
package require lithe::cmdargs
package require lithe::hash
package require lithe::work
package require lithe::liberty
package require lithe::cond

namespace eval lithe::kit {
    namespace import ::lithe::cmdargs::lithe_error
    # Kits LITHE knows: paths relative to the kit root.
    variable known
    array set known {
        sky130A {
            models     libs.tech/combined/sky130.lib.spice
            stdlib     sky130_fd_sc_hd
            magicrc    libs.tech/magic/sky130A.magicrc
            magictech  libs.tech/magic/sky130A.tech
            netgen     libs.tech/netgen/sky130A_setup.tcl
            header_lib libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
        }
    }
    variable include_memo
    array set include_memo {}
    variable header_memo
    array set header_memo {}
}

# The folder holding the kits: $PDK_ROOT, and nowhere else.
proc lithe::kit::pdk_root {name} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        return $env(PDK_ROOT)
    }
    lithe_error 2006 "nokit: PDK_ROOT is not set, so no kit '$name' can be looked for; set PDK_ROOT to the folder that holds $name (looked in: nothing)"
}

# The kit record: name, root, the paths of its model library, Magic and
# Netgen set-up and reference Liberty, the corner (a .lib section of the
# models) and VDD.  Error 2001 (nokit) when the name is unknown, 2005 when
# the kit is not where it should be, 2002 when the corner is not in the
# models.  No state: the definition keeps the record (lithe::design), the
# verifier makes its own from a library's manifest.
proc lithe::kit::resolve {name corner vdd {models ""}} {
    variable known
    set root [file join [pdk_root $name] $name]
    if {![info exists known($name)]} {
        lithe_error 2001 "nokit: LITHE does not know the kit '$name' (known: [join [array names known] {, }]); looked in $root"
    }
    set k $known($name)
    foreach f {models magicrc magictech netgen header_lib} {
        set p [file join $root [dict get $k $f]]
        if {![file exists $p]} {
            lithe_error 2005 "nokit: kit '$name' is not installed: $p is missing (looked in $root)"
        }
        dict set k $f $p
    }
    if {$models ne ""} {
        if {![file readable $models]} {
            lithe_error 2003 "set_kit -models: cannot read model file $models"
        }
        dict set k models [file normalize $models]
    }
    if {$corner ni [lib_sections [dict get $k models]]} {
        lithe_error 2002 "set_kit -corner: corner '$corner' is not a .lib section of [dict get $k models]"
    }
    dict set k name $name
    dict set k root $root
    dict set k corner $corner
    dict set k vdd [format %.6g $vdd]
    return $k
}

proc lithe::kit::stdlib_dir {kit} {
    return [file join [dict get $kit root] libs.ref [dict get $kit stdlib]]
}

# The parsed header of the kit's reference Liberty (units, trip points,
# templates, voltage_map), read once per file.
proc lithe::kit::header {kit} {
    variable header_memo
    set p [dict get $kit header_lib]
    if {![info exists header_memo($p)]} {
        set header_memo($p) [lithe::liberty::read_header $p]
    }
    return $header_memo($p)
}

# Where the kit's own Liberty at a condition is, whether it ships one or not.
proc lithe::kit::reference_path {kit cond} {
    return [file join [stdlib_dir $kit] lib "[dict get $kit stdlib]__[lithe::cond::name $cond].lib"]
}

# The kit's own Liberty at a condition, or "" when it ships none.
proc lithe::kit::reference_liberty {kit cond} {
    set f [reference_path $kit $cond]
    if {[file exists $f]} { return $f }
    return ""
}

# A path as reports and messages name it: one under $PDK_ROOT from there
# ($PDK_ROOT/sky130A/...), so that no report holds a machine's own folders.
proc lithe::kit::shown_path {p} {
    global env
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set root [file normalize $env(PDK_ROOT)]
        set n [file normalize $p]
        if {[string first $root/ $n] == 0} {
            return "\$PDK_ROOT[string range $n [string length $root] end]"
        }
    }
    return $p
}

proc lithe::kit::lib_sections {libfile} {
    set sections {}
    foreach line [split [lithe::work::read_file $libfile] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> s]} {
            lappend sections [string tolower $s]
        }
    }
    return $sections
}

# ---------------------------------------------------------------------------
# Trimmed model include.  Loading the whole combined library costs ~4 s per
# ngspice process; an include with every .param/.option of the corner but
# only the .subckt/.model blocks the netlist reaches loads in ~0.2 s and gives
# bit-identical waveforms (measured on clkinvkapwr_4, tt, 1.80 V).  Its header lists the sha256 of
# every source file it was cut from, so a change to any model file changes
# the include and so every cache key that hashes it.

# Read a file into SPICE statements: comment lines dropped, inline ';'
# comments removed, '+' continuations joined (kept as separate lines).
proc lithe::kit::read_statements {path} {
    set stmts {}
    foreach line [split [lithe::work::read_file $path] \n] {
        set line [string trimright $line "\r"]
        set i [string first ";" $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {[llength $stmts]} {
                lset stmts end "[lindex $stmts end]\n$line"
            }
            continue
        }
        lappend stmts $line
    }
    return $stmts
}

# Expand a .lib section, following .include and .lib references.
# Returns the statements; the source files read are appended to files_var.
proc lithe::kit::expand_section {libfile section files_var} {
    upvar 1 $files_var files
    set libfile [file normalize $libfile]
    if {$libfile ni $files} { lappend files $libfile }
    set out {}
    set inside 0
    foreach s [read_statements $libfile] {
        set first [string tolower [lindex [split [string trim $s]] 0]]
        if {!$inside} {
            if {$first eq ".lib" && [regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $s -> sec]
                && [string equal -nocase $sec $section]} {
                set inside 1
            }
            continue
        }
        if {$first eq ".endl"} break
        lappend out {*}[expand_statement $s [file dirname $libfile] files]
    }
    return $out
}

proc lithe::kit::expand_file {path files_var} {
    upvar 1 $files_var files
    set path [file normalize $path]
    if {$path ni $files} { lappend files $path }
    set out {}
    foreach s [read_statements $path] {
        lappend out {*}[expand_statement $s [file dirname $path] files]
    }
    return $out
}

proc lithe::kit::expand_statement {s dir files_var} {
    upvar 1 $files_var files
    if {[regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?} $s -> f]} {
        return [expand_file [file join $dir $f] files]
    }
    if {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)} $s -> f sec]} {
        return [expand_section [file join $dir $f] $sec files]
    }
    return [list $s]
}

# Model names referenced by a netlist or block body: the last plain token of
# X lines and the model token of M/D/Q/R/C lines are candidates; we simply
# collect every token and intersect with the defined names.
proc lithe::kit::tokens {text} {
    set t {}
    foreach w [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.]*} [string tolower $text]] {
        dict set t $w 1
        # binned model references resolve to name.N blocks
        dict set t [regsub {\.\d+$} $w ""] 1
    }
    return $t
}

proc lithe::kit::trim {kit netlist_text} {
    set libfile [dict get $kit models]
    set corner [dict get $kit corner]
    set files {}
    set stmts [expand_section $libfile $corner files]
    if {![llength $stmts]} {
        lithe_error 2007 "corner '$corner' has no statements in $libfile"
    }
    # Group into blocks: {kind name text}
    set blocks {}
    set cur ""
    set depth 0
    foreach s $stmts {
        set w [split [string trim $s]]
        set first [string tolower [lindex $w 0]]
        if {$depth > 0} {
            append cur "\n$s"
            if {$first eq ".subckt"} { incr depth }
            if {$first eq ".ends"} {
                incr depth -1
                if {$depth == 0} {
                    lappend blocks [list subckt $name $cur]
                }
            }
            continue
        }
        switch -- $first {
            .subckt {
                set name [string tolower [lindex [regexp -inline -all {\S+} $s] 1]]
                set cur $s
                set depth 1
            }
            .model {
                set name [string tolower [lindex [regexp -inline -all {\S+} $s] 1]]
                lappend blocks [list model [regsub {\.\d+$} $name ""] $s]
            }
            default {
                lappend blocks [list stmt "" $s]
            }
        }
    }
    # Reachability from the netlist's tokens.
    set defined {}
    foreach b $blocks {
        lassign $b kind name text
        if {$kind ne "stmt"} { dict lappend defined $name $text }
    }
    set keep {}
    set todo [dict keys [tokens $netlist_text]]
    while {[llength $todo]} {
        set next {}
        foreach n $todo {
            if {[dict exists $defined $n] && ![dict exists $keep $n]} {
                dict set keep $n 1
                foreach text [dict get $defined $n] {
                    lappend next {*}[dict keys [tokens $text]]
                }
            }
        }
        set todo [lsort -unique $next]
    }
    set body {}
    foreach b $blocks {
        lassign $b kind name text
        if {$kind eq "stmt" || [dict exists $keep $name]} {
            lappend body $text
        }
    }
    set head [list "* Model include trimmed by LITHE from [file normalize $libfile] section $corner" \
        "* kept blocks: [lsort [dict keys $keep]]"]
    foreach f $files {
        lappend head "* source sha256 [lithe::hash::file $f] $f"
    }
    return "[join $head \n]\n[join $body \n]\n"
}

# The trimmed include for a netlist, written once under the work folder and
# named by the hash of its content; trimming reads 2 MB of models, so the
# path is remembered per netlist and model selection within a process.
proc lithe::kit::model_include {kit netlist_text} {
    variable include_memo
    set key [list $netlist_text [dict get $kit models] [dict get $kit corner]]
    if {![info exists include_memo($key)] || ![file exists $include_memo($key)]} {
        set include_memo($key) [write_include $kit $netlist_text]
    }
    return $include_memo($key)
}

proc lithe::kit::write_include {kit netlist_text} {
    set dir [lithe::work::dir models]
    set text [trim $kit $netlist_text]
    set h [lithe::hash::text $text]
    set path [file join $dir "[dict get $kit corner]_[string range $h 0 15].spice"]
    if {![file exists $path]} {
        lithe::work::write_atomic $path $text
    }
    return $path
}
