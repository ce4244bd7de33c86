# Every file of this folder is the package lithe::NAME, every file of
# procedures/ the characterisation procedure lithe::proc::NAME: a new
# module or procedure is a new file, found here by its folder.
set d $dir
package ifneeded lithe 0.1 [list source [file join $d lithe.tcl]]
foreach f [glob -nocomplain -directory $d *.tcl] {
    set m [file rootname [file tail $f]]
    if {$m in {pkgIndex lithe backend_local}} continue
    package ifneeded lithe::$m 0.1 [list source $f]
}
package ifneeded lithe::backend::local 0.1 [list source [file join $d backend_local.tcl]]
foreach f [glob -nocomplain -directory [file join $d procedures] *.tcl] {
    package ifneeded lithe::proc::[file rootname [file tail $f]] 0.1 [list source $f]
}
