set d $dir
foreach m {verify libinfo vdeck vseq sta_query signoff gates plant report} {
    package ifneeded lithe::$m 0.1 [list source [file join $d $m.tcl]]
}
