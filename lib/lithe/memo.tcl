# What was made from a file's text, kept for the last few files read: a
# verify, an audit or a test reads the same libraries many times (the
# Liberty parse, the verifier's reading of a library).  A store is a
# variable of its owner's, a dict path -> {text value}; a value is handed
# out while the file's text read again is the same, compared whole (a
# file rewritten within the second at the same size is read anew).
package provide lithe::memo 0.1

namespace eval lithe::memo {}

# The value kept in the caller's store for path, made from text: 1 with
# valuevar set (and the path the latest read), or 0.
proc lithe::memo::get {storevar path text valuevar} {
    upvar 1 $storevar store $valuevar value
    if {![dict exists $store $path] || [lindex [dict get $store $path] 0] ne $text} { return 0 }
    set value [lindex [dict get $store $path] 1]
    put store $path $text $value
    return 1
}

# Keep value for path, made from text, in the caller's store, the latest
# read last and the n latest alone: -> value.
proc lithe::memo::put {storevar path text value {n 8}} {
    upvar 1 $storevar store
    set store [dict remove $store $path]
    dict set store $path [list $text $value]
    while {[dict size $store] > $n} {
        set store [dict remove $store [lindex [dict keys $store] 0]]
    }
    return $value
}
