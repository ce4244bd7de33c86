# Study (not a test): two runs' setup, hold and pulse-width tables entry by
# entry, in final brackets: the characteriser's resolution at the entry,
# its full bisection bracket over 2^iterations (spec/bounds.tcl): both
# ramps and 1.3 ns for setup and hold, the opening ramp and 2 ns for a
# pulse width (lib/lithe/procedures/latch_constraint.tcl and
# min_pulse_width.tcl).  A search that lands within one final bracket of
# another finds the same threshold to the resolution both claim.
#   tclsh bench/constraint_diff.tcl DIR_A DIR_B ?-worst N?
# Reads every library of DIR_A that DIR_B also holds (by file name), every
# latch cell's setup_*, hold_* and min_pulse_width tables; prints per
# temperature and table the largest |B - A| in ps and in final brackets and
# the entries more than one final bracket apart, then the N worst entries
# (default 10) with their ruling loads in both.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe::liberty
package require lithe::thresholds
package require lithe::spec

proc usage {} {
    puts stderr "usage: tclsh bench/constraint_diff.tcl DIR_A DIR_B ?-worst N?"
    exit 2
}
if {[llength $argv] < 2} usage
lassign $argv da db
set worst 10
foreach {k v} [lrange $argv 2 end] {
    if {$k ne "-worst" || ![string is integer -strict $v]} usage
    set worst $v
}
set iterations [lithe::spec::get criterion bisection iterations]

# The constraint tables of a library: {cell timing_type q} -> dict i1 i2
# rows ruling thr units.
proc tables {path} {
    set lib [lithe::liberty::read_file $path]
    set thr [lithe::thresholds::from_header $lib $path]
    set units [lithe::liberty::units $lib $path]
    set out {}
    foreach c [lithe::liberty::groups $lib cell] {
        set cell [lindex [dict get $c args] 0]
        foreach pin [lithe::liberty::groups $c pin] {
            foreach t [lithe::liberty::groups $pin timing] {
                set tt [lithe::liberty::attr $t timing_type]
                if {![regexp {^(setup|hold)_|^min_pulse_width$} $tt]} continue
                foreach q {rise_constraint fall_constraint} {
                    set tab [lithe::liberty::group $t $q]
                    if {$tab eq {}} continue
                    set i1 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]]
                    set i2 {}
                    catch { set i2 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]] }
                    set rows [lithe::liberty::table_values $tab]
                    set rul [lithe::liberty::attr $t lithe_ruling_load_[lindex [split $q _] 0]]
                    set rrows [lmap r [split $rul ";"] { string trim $r }]
                    dict set out [list $cell $tt $q] [dict create i1 $i1 i2 $i2 rows $rows ruling $rrows thr $thr units $units]
                }
            }
        }
    }
    return $out
}

# The final bracket of an entry (library time units).
proc final {tt thr units s1 s2} {
    global iterations
    set f [expr {1e-9 / [dict get $units time]}]
    if {$tt eq "min_pulse_width"} {
        set w [expr {[lithe::thresholds::ramp $thr rise $s1] + 2.0 * $f}]
    } else {
        set w [expr {[lithe::thresholds::ramp $thr fall $s1] + [lithe::thresholds::ramp $thr rise $s2] + 1.3 * $f}]
        # data falling: its own ramp
        set w2 [expr {[lithe::thresholds::ramp $thr fall $s1] + [lithe::thresholds::ramp $thr fall $s2] + 1.3 * $f}]
        set w [expr {max($w, $w2)}]
    }
    return [expr {$w / pow(2, $iterations)}]
}

set all {}
set summary {}
foreach pa [lsort [glob -nocomplain -directory $da *.lib]] {
    set pb [file join $db [file tail $pa]]
    if {![file exists $pb]} continue
    set ta [tables $pa]
    set tb [tables $pb]
    dict for {key A} $ta {
        if {![dict exists $tb $key]} { puts "[file tail $pa] $key: not in $db"; continue }
        set B [dict get $tb $key]
        lassign $key cell tt q
        set tu [expr {[dict get $A units time] / 1e-12}]
        set maxp 0.0
        set maxb 0.0
        set over 0
        set n 0
        set i 0
        foreach ra [dict get $A rows] rb [dict get $B rows] {
            set j 0
            foreach va $ra vb $rb {
                set s1 [lindex [dict get $A i1] [expr {[llength [dict get $A rows]] > 1 ? $i : $j}]]
                set s2 [lindex [dict get $A i2] $j]
                set res [final $tt [dict get $A thr] [dict get $A units] $s1 $s2]
                set d [expr {$vb - $va}]
                set k [expr {abs($d) / $res}]
                incr n
                if {$k > 1.0 + 1e-6} { incr over }
                set maxp [expr {max($maxp, abs($d) * $tu)}]
                set maxb [expr {max($maxb, $k)}]
                set la [lindex [lindex [dict get $A ruling] $i] $j]
                set lb [lindex [lindex [dict get $B ruling] $i] $j]
                lappend all [list $k [file tail $pa] $tt $q ($i,$j) $va $vb [format %.3f [expr {$d * $tu}]] [format %.3f [expr {$res * $tu}]] $la $lb]
                incr j
            }
            incr i
        }
        lappend summary [format "%-44s %-16s %-16s %3d entries  max %7.3f ps  %6.2f final brackets  %d over one" \
            [file tail $pa] $tt $q $n $maxp $maxb $over]
    }
}
puts [join $summary \n]
puts "\nworst $worst (final brackets, library, table, entry, A, B, B - A ps, final bracket ps, ruling load A, B):"
foreach r [lrange [lsort -real -decreasing -index 0 $all] 0 [expr {$worst - 1}]] {
    puts [format "%6.2f %s" [lindex $r 0] [lrange $r 1 end]]
}
set nover [llength [lmap r $all { expr {[lindex $r 0] > 1.0 + 1e-6 ? 1 : [continue]} }]]
puts "\n[llength $all] entries, $nover more than one final bracket apart"
