# The results of characterize: per cell definition (lithe::design::cell_key)
# and operating condition, the contribution of each procedure.  write_liberty
# reads the definition's current conditions from here, so tables made for
# another sweep, kit or arc set are never written.
package provide lithe::tables 0.1
package require lithe::cmdargs
package require lithe::cond

namespace eval lithe::tables {
    variable store {}
    # the same keys -> procedure -> the decks that made its contribution,
    # each {id key hit} (key: the cache key; hit 1: from the cache)
    variable decks {}
}

proc lithe::tables::reset {} {
    variable store {}
    variable decks {}
}

proc lithe::tables::store {cellkey cond contributions {made {}}} {
    variable store
    variable decks
    dict set store $cellkey [lithe::cond::key $cond] $contributions
    dict set decks $cellkey [lithe::cond::key $cond] $made
}

# procedure -> {{id key hit} ...}: the decks behind a cell's tables.
proc lithe::tables::decks {cellkey cond} {
    variable decks
    return [dict get $decks $cellkey [lithe::cond::key $cond]]
}

proc lithe::tables::have {cellkey cond} {
    variable store
    return [dict exists $store $cellkey [lithe::cond::key $cond]]
}

proc lithe::tables::get {cellkey cond} {
    variable store
    return [dict get $store $cellkey [lithe::cond::key $cond]]
}
