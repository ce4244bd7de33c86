# The interpolation audit's report: interpolation.md from the audit's
# figures (lithe_verify::interp_run), the plots beside it.
package provide lithe_verify::interp_report 0.1
package require lithe::provenance
package require lithe_verify::gates

namespace eval lithe_verify::interp {}

proc lithe_verify::interp::pct {x} {
    if {$x eq ""} { return "-" }
    return [format %+.2f%% [expr {$x * 100}]]
}
proc lithe_verify::interp::apct {x} {
    if {$x eq ""} { return "-" }
    return [format %.2f%% [expr {$x * 100}]]
}
proc lithe_verify::interp::ps {x} { return [format %.3f [expr {$x * 1e12}]] }

# A point's two indices as the report names them: a delay table's input
# slew (ns) and load (pF), a constraint's related pin's and constrained
# pin's transitions (ns).
proc lithe_verify::interp::index_text {pt} {
    if {[dict get $pt class] in {setup hold {pulse width}}} {
        set a "[dict get $pt related_pin] [format %g [dict get $pt index_1]] ns"
        set b [expr {[dict get $pt index_2] eq "" ? "-" : "[dict get $pt pin] [format %g [dict get $pt index_2]] ns"}]
    } else {
        set a "[format %g [dict get $pt index_1]] ns"
        set b "[format %g [dict get $pt index_2]] pF"
    }
    return [list $a $b]
}

# least / median |error| / greatest of a stats dict.
proc lithe_verify::interp::band_text {s} {
    if {![dict get $s n]} { return "-" }
    return "[pct [dict get $s least]] .. [pct [dict get $s greatest]]"
}

# The slope of a table's entries between the corners, as a sign.
proc lithe_verify::interp::slope_text {row} {
    set up [dict get $row rising]
    set down [dict get $row falling]
    set flat [dict get $row flat]
    set n [expr {$up + $down + $flat}]
    if {$up == $n} { return "+ (all $n rise)" }
    if {$down == $n} { return "- (all $n fall)" }
    return "mixed ($up rise, $down fall[expr {$flat ? ", $flat equal" : ""}])"
}

proc lithe_verify::interp::markdown {R} {
    variable regions
    variable classes
    variable kinds
    lassign [dict get $R corners] t0 t1
    set K [dict get $R kit]
    set L {}
    lappend L "# Interpolation audit" ""
    lappend L "How far a table entry predicted at a temperature by linear interpolation in temperature between the [format %g $t0] and [format %g $t1] C libraries (linear extrapolation outside them) lies from LITHE's direct run at that temperature: every entry of every delay, transition and constraint table of every arc of every library of the run in `[dict get $R dir]`, at every temperature but the two corners. A report, not a pass mark: nothing here is judged." ""
    lappend L [lithe::provenance::line [dict get $R provenance]] ""
    lappend L "Libraries: [llength [dict get $R libraries]], at [join [lmap t [dict get $R temps] { format %g $t }] {, }] C. Corners: [format %g $t0] and [format %g $t1] C. Points compared: [dict get $R points]." ""
    lappend L "## How the prediction is made" ""
    lappend L "- LITHE's prediction at T: v(T) = v([format %g $t0]) + (T - [format %g $t0]) (v([format %g $t1]) - v([format %g $t0])) / [format %g [expr {$t1 - $t0}]], from the same entry of the two corner libraries. Every library of the run has the same tables on the same grids (the audit checks it), so no table interpolation enters the comparison."
    lappend L "- error = (predicted - direct) / max(\\|direct\\|, floor), the floor [ps [dict get $R floor]] ps for delays and transitions and [ps [dict get $R constraint_floor]] ps for setup, hold and pulse width (doc/specification.md, \"Interpolation audit\"). Below zero the prediction is less than the direct run (less delay or transition, a smaller setup, hold or pulse width): under-guardbanding, a timing risk. Above zero it is more: over-guardbanding, margin given away."
    lappend L "- Regions: interpolated (between the corners), extrapolated below or above them, and models extrapolated: at or above [format %g $lithe_verify::gates::extrapolation_from] C, where the sky130 models themselves are extrapolated (those libraries say so), whatever the corners."
    if {[dict get $K note] ne ""} {
        lappend L "- The kit's prediction: none; [dict get $K note]."
    } else {
        set sh {}
        dict for {c s} [dict get $K shifts] {
            lappend sh "$c [apct [dict get $s index_2]]"
        }
        set m1 0.0
        dict for {c s} [dict get $K shifts] { set m1 [expr {max($m1, [dict get $s index_1])}] }
        set steps [lmap r [dict get $R by_temp] { expr {[dict get $r kit_step] eq "" ? [continue] : [dict get $r kit_step]} }]
        lappend L "- The kit's prediction: the same line through the kit's own tables ([join [dict get $K paths] { and }]), at the entries of LITHE's grids that are the kit's [format %g $t0] C indices ([dict get $K points] entries of [dict get $K tables_with_kit] of the [dict get $K tables] tables; LITHE's grids are the kit's indices with points inserted where the tables bend[expr {[llength [dict get $K cells_without]] ? "; the kit has no [join [dict get $K cells_without] {, }]" : ""}]), compared with LITHE's direct run: it holds both the temperature interpolation's error and the kit's difference from LITHE (at the corners, that difference alone)."
        lappend L "- The kit's two libraries have the same index_1 (largest difference [apct $m1]) but not the same index_2: the [format %g $t1] C loads differ from the [format %g $t0] C ones by up to [join $sh {, }]. The [format %g $t1] C table is put on the [format %g $t0] C loads by linear interpolation along its own indices at the same slew (as OpenSTA reads a table; past its last load, from its last interval). Taking instead the [format %g $t1] C entry at the same position, as if the loads were the same, moves the kit's error at a point by at most [apct [expr {[llength $steps] ? [tcl::mathfunc::max {*}$steps] : ""}]] (the last column of the table per temperature)."
    }
    lappend L ""
    # per temperature
    lappend L "## Per temperature" ""
    lappend L "Each library: LITHE's prediction's error (least .. greatest, and the median of its size) over every entry; the kit's prediction's, its tables on one grid and index by index; how far apart those two put the error at any one point." ""
    lappend L "| T (C) | region | points | LITHE: least .. greatest | LITHE: median \\|error\\| | kit: least .. greatest | kit: median \\|error\\| | kit index by index: least .. greatest | the grid step moves the kit's error by at most |"
    lappend L "|---|---|---|---|---|---|---|---|---|"
    foreach r [dict get $R by_temp] {
        set s [dict get $r lithe]
        set k [dict get $r kit]
        set ki [dict get $r kit_index]
        lappend L "| [format %g [dict get $r temp]] | [dict get $r region] | [dict get $s n] | [expr {[dict get $r region] eq "corner" ? "0 by construction" : [band_text $s]}] | [apct [dict get $s median_abs]] | [band_text $k] | [apct [dict get $k median_abs]] | [band_text $ki] | [apct [dict get $r kit_step]] |"
    }
    lappend L "" "!\[LITHE's and the kit's prediction error against temperature\](kit.png)" ""
    # per class and kind
    foreach {title key order img} [list "Per arc class" by_class $classes hist_class.png "Per cell kind" by_kind $kinds hist_kind.png] {
        lappend L "## $title" ""
        lappend L "| [expr {$key eq "by_class" ? "class" : "kind"}] | region | points | least | median \\|error\\| | 95th percentile \\|error\\| | greatest | under-guardbanding share |"
        lappend L "|---|---|---|---|---|---|---|---|"
        set groups [dict get $R $key]
        set names [concat [lmap g $order { expr {[dict exists $groups $g] ? $g : [continue]} }] \
            [lmap g [dict keys $groups] { expr {$g in $order ? [continue] : $g} }]]
        foreach g $names {
            foreach reg $regions {
                if {![dict exists $groups $g $reg]} continue
                set s [dict get $groups $g $reg]
                lappend L "| $g | $reg | [dict get $s n] | [pct [dict get $s least]] | [apct [dict get $s median_abs]] | [apct [dict get $s p95_abs]] | [pct [dict get $s greatest]] | [apct [dict get $s under]] |"
            }
        }
        lappend L "" "!\[error histograms, [string tolower $title]\]($img)" ""
    }
    # per arc
    lappend L "## Per arc and table: the temperature slope beside the error" ""
    lappend L "The slope: how many of the table's entries rise and fall from [format %g $t0] to [format %g $t1] C in LITHE's libraries; the error's band (least .. greatest over every entry and temperature) per region." ""
    lappend L "| cell | arc | table | slope [format %g $t0] -> [format %g $t1] C | [join $regions { | }] |"
    lappend L "|---|---|---|---|[string repeat ---| [llength $regions]]"
    foreach r [dict get $R by_arc] {
        set cols [lmap reg $regions { expr {[dict exists $r regions $reg] ? [band_text [dict get $r regions $reg]] : "-"} }]
        lappend L "| [dict get $r cell] | [dict get $r arc] | [dict get $r table] | [slope_text $r] | [join $cols { | }] |"
    }
    lappend L "" "!\[the error's band against temperature, every arc and table\](bands.png)" ""
    # worst points
    set nw $lithe_verify::gates::interp_worst
    foreach {side title} [list \
        under "The $nw worst under-guardbanding points" \
        over "The $nw worst over-guardbanding points" \
        under_interp "The $nw worst under-guardbanding points between the corners" \
        over_interp "The $nw worst over-guardbanding points between the corners"] {
        lappend L "## $title" ""
        lappend L "Each table entry once, at its worst temperature[expr {[string match *interp $side] ? ", among the interpolated temperatures only" : ""}]; \"models\" marks a temperature at or above [format %g $lithe_verify::gates::extrapolation_from] C." ""
        set pts [dict get $R worst $side]
        if {![llength $pts]} {
            lappend L "None: no point's prediction is [expr {[string match under* $side] ? "below" : "above"}] its direct run." ""
            continue
        }
        lappend L "| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |"
        lappend L "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        set n 0
        foreach pt $pts {
            lassign [index_text $pt] a b
            set reg [dict get $pt region]
            lappend L "| [incr n] | [dict get $pt cell] | [dict get $pt arc] | [dict get $pt table] | $a | $b | [format %g [dict get $pt temp]] | [expr {$reg eq "models extrapolated" ? "models" : $reg}] | [ps [dict get $pt predicted]] | [ps [dict get $pt direct]] | [pct [dict get $pt error]] | [format %+.3f [expr {([dict get $pt predicted] - [dict get $pt direct]) * 1e12}]] | [pct [dict get $pt kit_error]] |"
        }
        lappend L ""
    }
    # the paper's figure
    set P [dict get $R paper]
    lappend L "## At [format %g [dict get $P temp]] C, beside \"Optimizing Temperature Guardbands\"" ""
    lassign [dict get $P paper] pl pg
    lappend L "That paper (section V(c), Fig. 7) found interpolation errors of [pct $pl] to [pct $pg] at [format %g [dict get $P temp]] C, interpolating between [join [lmap t [dict get $P corners] { format %g $t }] { and }] C on a 45 nm predictive model." ""
    if {![dict get $P present]} {
        lappend L "Not computed for this run: it has no library at [join [lmap t [dict get $P lacks] { format %g $t }] {, }] C." ""
    } else {
        lappend L "| prediction | corners (C) | points | least | median \\|error\\| | 95th percentile \\|error\\| | greatest |"
        lappend L "|---|---|---|---|---|---|---|"
        lappend L "| the paper's | [join [dict get $P corners] { and }] | | [pct $pl] | | | [pct $pg] |"
        foreach row [dict get $P rows] {
            lassign $row name pair s
            lappend L "| $name | [join [lmap t $pair { format %g $t }] { and }] | [dict get $s n] | [pct [dict get $s least]] | [apct [dict get $s median_abs]] | [apct [dict get $s p95_abs]] | [pct [dict get $s greatest]] |"
        }
        lappend L ""
    }
    lappend L "## Files" ""
    lappend L "Written in `[dict get $R out]`: this report, points.tsv (every point compared, with the kit's error where there is one), results.dict (the figures above) and the plots [join [dict get $R plots] {, }], drawn from points.tsv." ""
    return [join $L \n]
}
