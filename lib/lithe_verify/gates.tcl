# The verifier's gates: every bound and count it applies, read here from
# the specification (spec/bounds.tcl) and nowhere else, and each bound on a
# figure as one small function, so that every verdict in the report and
# every test of a limit goes through the same code.  The functions are
# pure functions of their arguments.  Times in seconds.
package provide lithe_verify::gates 0.1
package require lithe::spec

namespace eval lithe_verify::gates {
    # table entries against the verifier's own runs at their indices
    variable entry_bound [lithe::spec::get figure entry bound]
    variable entry_floor [lithe::spec::get figure entry floor]
    # OpenSTA's interpolation against runs at points the tables never saw
    variable unseen_bound [lithe::spec::get figure unseen bound]
    variable unseen_floor [lithe::spec::get figure unseen floor]
    # pin capacitance against the verifier's constant-current runs
    variable cap_bound [lithe::spec::get figure pin_cap bound]
    # against the kit, per netlist mode (the rc netlist is an extracted one)
    variable kit_bound [dict create extracted [lithe::spec::get figure kit_extracted bound] \
        rc [lithe::spec::get figure kit_extracted bound] \
        plain [lithe::spec::get figure kit_plain bound]]
    # the one class of tables with a wider bound: cell_rise and
    # rise_transition of a cell whose output pull-up is single pfet
    # fingers (doc/kit-agreement.md), on the extracted and rc netlists
    variable kit_class_bound [dict create extracted [lithe::spec::get figure kit_single_finger_rise bound] \
        rc [lithe::spec::get figure kit_single_finger_rise bound]]
    variable kit_class_tables {cell_rise rise_transition}
    variable kit_cap_bound [dict create extracted [lithe::spec::get figure kit_cap_extracted bound] \
        rc [lithe::spec::get figure kit_cap_extracted bound] \
        plain [lithe::spec::get figure kit_cap_plain bound]]
    # the latch's constraints: value -/+ max(margin_bound x |value|,
    # margin_floor), by the criterion (doc/latch-criterion.md): the output
    # within level x VDD of its level, its delay at most pushout times the
    # relaxed run's, read settle after the last ramp and settle_load (s/F)
    # more per farad of load on the output
    variable margin_bound [lithe::spec::get figure constraint_margin bound]
    variable margin_floor [lithe::spec::get figure constraint_margin floor]
    variable level [lithe::spec::get criterion latch band]
    variable pushout [lithe::spec::get criterion latch pushout]
    variable settle [lithe::spec::get criterion latch settle]
    variable settle_load [lithe::spec::get criterion latch settle_load]
    # OpenSTA's setup and hold on a path through the latch against the
    # library's tables
    variable latch_bound [lithe::spec::get figure latch_path bound]
    variable latch_floor [lithe::spec::get figure latch_path floor]
    # OpenSTA's delay of a timed path against the transistor-level run of
    # the same path (report_monitor), and the temperatures (C) the
    # monitor's growth runs from and to
    variable path_bound [lithe::spec::get figure path_delay bound]
    variable path_floor [lithe::spec::get figure path_delay floor]
    variable monitor_from [lithe::spec::get audit monitor growth_from]
    variable monitor_to [lithe::spec::get audit monitor growth_to]
    # diff_run's defaults: the run-to-run spread of an identical deck
    # (tolerance, a fraction of run A's value) and the floors of times and
    # capacitances (s, F), the verifier's
    variable diff_tolerance [lithe::spec::get audit diff_run tolerance]
    variable diff_floor [lithe::spec::get audit diff_run floor]
    variable diff_cap_floor [lithe::spec::get audit diff_run cap_floor]
    # transient time points per deck, checked before any simulator starts
    variable max_points [lithe::spec::get limit tran_points max]
    # seeded random points per arc, beyond the midpoints
    variable random_points [lithe::spec::get sample random_points count]
    # a planted fault just past a tolerance moves a value by near times the
    # allowed error, one just inside by inside times it
    variable near [lithe::spec::get sample planted near]
    variable inside [lithe::spec::get sample planted inside]
    # the models were fitted below this temperature (C)
    variable extrapolation_from [lithe::spec::get limit extrapolation from]
    # the interpolation audit (a report, judging nothing): the corners its
    # line goes through, the floors of its error's denominator, how many
    # points each worst list names, and the paper's figure set beside it
    variable interp_corners [lithe::spec::get audit interpolation corners]
    variable interp_floor [lithe::spec::get audit interpolation floor]
    variable interp_constraint_floor [lithe::spec::get audit interpolation constraint_floor]
    variable interp_worst [lithe::spec::get audit interpolation worst]
    variable interp_paper [dict create temp [lithe::spec::get audit interpolation paper_temp] \
        corners [lithe::spec::get audit interpolation paper_corners] \
        least [lithe::spec::get audit interpolation paper_least] \
        greatest [lithe::spec::get audit interpolation paper_greatest]]
    # the kit's own conditions, where its tables are the reference
    variable kit_corner [lithe::spec::get sweep kit corner]
    variable kit_vdd [lithe::spec::get sweep kit vdd]
    variable kit_temperatures [lithe::spec::get sweep kit temperatures]
    # the accuracy gates: a cell whose model misses one is left out of the
    # libraries verify signs off; a miss of any other figure fails it
    variable accuracy_gates [lithe::spec::get signoff leave_out gates]
}

# Whether a condition {corner vdd temp} is one of the kit's own, where the
# kit's tables are the reference of the kit figures.
proc lithe_verify::gates::kit_condition {cond} {
    variable kit_corner
    variable kit_vdd
    variable kit_temperatures
    set corner [dict get $cond corner]
    set vdd [dict get $cond vdd]
    set temp [dict get $cond temp]
    if {$corner ne $kit_corner || abs($vdd - $kit_vdd) > 1e-9} { return 0 }
    foreach t $kit_temperatures {
        if {abs($temp - $t) < 1e-9} { return 1 }
    }
    return 0
}

# A value against its reference with a relative bound and an absolute floor
# (same unit as the values): |got - ref| <= max(bound * |ref|, floor).
# Returns a dict: ok, err (absolute), rel (err / |ref|), limit, share
# (err / limit, > 1 outside).
proc lithe_verify::gates::within {got ref bound floor} {
    set err [expr {abs($got - $ref)}]
    set limit [expr {max($bound * abs($ref), $floor)}]
    set rel [expr {$ref == 0 ? ($err == 0 ? 0.0 : Inf) : $err / abs($ref)}]
    set share [expr {$limit > 0 ? $err / $limit : ($err == 0 ? 0.0 : Inf)}]
    return [dict create ok [expr {$err <= $limit}] err $err rel $rel limit $limit share $share]
}

# |a - b| / |b| for every pair of two equally shaped row lists.
proc lithe_verify::gates::rel_errors {mine ref} {
    set e {}
    foreach rm $mine rr $ref {
        foreach a $rm b $rr {
            lappend e [expr {abs($a - $b) / abs($b)}]
        }
    }
    return $e
}

proc lithe_verify::gates::median {l} {
    if {![llength $l]} { return "" }
    set s [lsort -real $l]
    set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# The median of relative errors against a bound: {ok median}.
proc lithe_verify::gates::median_within {errors bound} {
    set m [median $errors]
    return [dict create ok [expr {$m ne "" && $m <= $bound}] median $m]
}

# Per-table figures against per-table bounds (both table -> value): every
# figure at most its bound.  -> dict ok, worst (the table with the largest
# share of its bound), median and bound (the worst table's figure and
# bound), share.
proc lithe_verify::gates::tables_within {figures bounds} {
    set worst ""
    set share -1.0
    dict for {q v} $figures {
        set s [expr {$v / [dict get $bounds $q]}]
        if {$s > $share} { set share $s; set worst $q }
    }
    return [dict create ok [expr {$share <= 1.0}] worst $worst median [dict get $figures $worst] \
        bound [dict get $bounds $worst] share $share]
}

# Whether a library at temp (C) extrapolates the sky130 models, which were
# fitted up to 125 C exclusive: at or above 125 C it does.
proc lithe_verify::gates::extrapolated {temp} {
    variable extrapolation_from
    return [expr {$temp >= $extrapolation_from}]
}

# --- the latch's constraints (doc/latch-criterion.md) -----------------------

# The two probes of a setup, hold or pulse-width entry: the tabled value
# minus and plus max(bound * |value|, floor) (same unit as value).
# Returns a dict: margin, lo, hi.
proc lithe_verify::gates::constraint_probes {value bound floor} {
    set m [expr {max($bound * abs($value), $floor)}]
    return [dict create margin $m lo [expr {$value - $m}] hi [expr {$value + $m}]]
}

# An entry's verdict from the criterion's verdicts at its two probes: the
# run at value - margin must fail (else the value is pessimistic by more
# than the margin), the run at value + margin must pass (else it is
# optimistic).  Returns a dict: ok, lo_ok, hi_ok.
proc lithe_verify::gates::constraint_verdict {pass_lo pass_hi} {
    set lo_ok [expr {!$pass_lo}]
    set hi_ok [expr {$pass_hi ? 1 : 0}]
    return [dict create ok [expr {$lo_ok && $hi_ok}] lo_ok $lo_ok hi_ok $hi_ok]
}

# The criterion for a run that must bring Q to its new level (setup,
# min_pulse_width): Q within level * VDD of target when settled, and the
# delay at most pushout times the relaxed run's.  share: the larger of the
# two figures as a share of its bound (> 1 fails).  Returns ok, share.
proc lithe_verify::gates::latch_capture {final target vdd delay relaxed level pushout} {
    set s1 [expr {abs($final - $target) / ($level * $vdd)}]
    set s2 [expr {$relaxed > 0 ? ($delay / $relaxed - 1.0) / ($pushout - 1.0) : Inf}]
    set share [expr {max($s1, $s2)}]
    return [dict create ok [expr {$share <= 1.0}] share $share]
}

# When a run with load_f (F) on the output reads its settled level: s
# after its last ramp ends.
proc lithe_verify::gates::settle_time {load_f} {
    variable settle
    variable settle_load
    return [expr {$settle + $settle_load * $load_f}]
}

# The criterion for a run in which Q must keep its level (hold): its
# largest excursion from held (V) at most level * VDD.  Returns ok, share.
proc lithe_verify::gates::latch_keep {qmin qmax held vdd level} {
    set ex [expr {max($qmax - $held, $held - $qmin)}]
    set share [expr {$ex / ($level * $vdd)}]
    return [dict create ok [expr {$share <= 1.0}] share $share]
}

# diff_run: has b moved from a beyond tolerance?  Past both the share tol
# of |a| and the floor: |b - a| > max(tol x |a|, floor).  Taken against
# run A's value, so that a zero or a change of sign needs no special case.
proc lithe_verify::gates::moved {a b tol floor} {
    return [expr {abs($b - $a) > max($tol * abs($a), $floor)}]
}

# diff_run: the change of b from a relative to |a|, "" where a is zero.
proc lithe_verify::gates::change {a b} {
    if {$a == 0} { return [expr {$b == 0 ? 0.0 : ""}] }
    return [expr {($b - $a) / abs($a)}]
}
