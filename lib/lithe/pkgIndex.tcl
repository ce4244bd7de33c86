set d $dir
package ifneeded lithe 0.1 [list source [file join $d lithe.tcl]]
foreach m {cmdargs hash spec provenance work cond template thresholds tool func kit liberty extract design deck measure cache runner limits bisect latchprobe tables char delaytab libwrite commands} {
    package ifneeded lithe::$m 0.1 [list source [file join $d $m.tcl]]
}
package ifneeded lithe::backend::local 0.1 [list source [file join $d backend_local.tcl]]
# characterisation procedures, one file each (registered with lithe::char)
foreach p {comb_delay pin_cap latch_delay latch_constraint min_pulse_width} {
    package ifneeded lithe::proc::$p 0.1 [list source [file join $d procedures $p.tcl]]
}
