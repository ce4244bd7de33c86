# The operating condition record {corner vdd temp}: made once per sweep
# point, carried on every deck spec and table key and into the library it
# names.  Numbers are kept canonical (%.6g) so that two records of the same
# point compare equal as strings.
package provide lithe::cond 0.1
package require lithe::spec
package require lithe::recipe

namespace eval lithe::cond {
    # the models were fitted below this temperature (C)
    variable extrapolation_from [lithe::spec::get limit extrapolation from]
}
lithe::recipe::declare lithe::cond {extrapolation_from}

proc lithe::cond::make {corner vdd temp} {
    return [dict create corner $corner vdd [format %.6g $vdd] temp [format %.6g $temp]]
}

proc lithe::cond::corner {c} { return [dict get $c corner] }
proc lithe::cond::vdd {c} { return [dict get $c vdd] }
proc lithe::cond::temp {c} { return [dict get $c temp] }

# A short key for deck ids and messages: tt/1.8V/25C.
proc lithe::cond::key {c} {
    return "[dict get $c corner]/[dict get $c vdd]V/[dict get $c temp]C"
}

# Temperatures at or above 125 C lie beyond the range the sky130 models were
# fitted for; decks and libraries there are marked as extrapolations.
proc lithe::cond::extrapolated {c} {
    variable extrapolation_from
    return [expr {[dict get $c temp] >= $extrapolation_from}]
}

# Liberty corner names as the kit spells them: tt_025C_1v80, tt_n40C_1v80.
proc lithe::cond::name {c} {
    set v [format %.2f [dict get $c vdd]]
    return "[dict get $c corner]_[temp_tag [dict get $c temp]]C_[string map {. v} $v]"
}

# The temperature part of a corner name: whole degrees as the kit writes
# them (025, n40); a fraction keeps up to four decimals (025p5, n02p25), so
# that 25.5 and 26 C get libraries of their own.
proc lithe::cond::temp_tag {temp} {
    set a [string trimright [string trimright [format %.4f [expr {abs(double($temp))}]] 0] .]
    lassign [split $a .] whole frac
    set neg [expr {$temp < 0 && $a ne "0"}]
    set ts [format [expr {$neg ? "n%02d" : "%03d"}] [scan $whole %d]]
    if {$frac ne ""} { append ts p$frac }
    return $ts
}
