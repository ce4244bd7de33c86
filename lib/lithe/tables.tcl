# The results of characterize: per cell definition (lithe::design::cell_key)
# and operating condition, the contribution of each procedure.  write_liberty
# reads the definition's current conditions from here, so tables made for
# another sweep, kit or arc set are never written.
package provide lithe::tables 0.1
package require lithe::cmdargs
package require lithe::cond

namespace eval lithe::tables {
    variable store {}
}

proc lithe::tables::reset {} {
    variable store {}
}

proc lithe::tables::store {cellkey cond contributions} {
    variable store
    dict set store $cellkey [lithe::cond::key $cond] $contributions
}

proc lithe::tables::have {cellkey cond} {
    variable store
    return [dict exists $store $cellkey [lithe::cond::key $cond]]
}

proc lithe::tables::get {cellkey cond} {
    variable store
    return [dict get $store $cellkey [lithe::cond::key $cond]]
}
