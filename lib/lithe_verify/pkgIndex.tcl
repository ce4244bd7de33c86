# The verifier, a package tree of its own: every file of this folder is the
# package lithe_verify::NAME, every file of checks/ the check
# lithe_verify::check::NAME (found by its folder: a new check is a new file).
set d $dir
foreach f [glob -nocomplain -directory $d *.tcl] {
    set m [file rootname [file tail $f]]
    if {$m eq "pkgIndex"} continue
    package ifneeded lithe_verify::$m 0.1 [list source $f]
}
foreach f [glob -nocomplain -directory [file join $d checks] *.tcl] {
    package ifneeded lithe_verify::check::[file rootname [file tail $f]] 0.1 [list source $f]
}
