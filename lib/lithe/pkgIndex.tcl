set d $dir
package ifneeded lithe 0.1 [list source [file join $d lithe.tcl]]
foreach m {cmdargs hash work kit liberty extract design deck measure cache runner limits tables char libwrite commands} {
    package ifneeded lithe::$m 0.1 [list source [file join $d $m.tcl]]
}
