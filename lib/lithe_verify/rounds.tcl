# The rounds the checks run in on a set of libraries: every check's decks
# in one batch; then, for as long as some check plans more (its more step,
# from the outputs so far), every such check's further decks in one batch
# each round; then each check's collect on all its runs, its judgement of
# each library in the checks' order, and the library's failure keys from
# every check that has them.  The driver runs it on the libraries, the
# planted faults on their copies: on a copy (its info's scope) only the
# check that planted the fault runs a deck, on the fault's target alone
# (lithe_verify::plant::in_scope), and every check that runs none on the
# whole copy (runs_on).
package provide lithe_verify::rounds 0.1
package require lithe::cmdargs
package require lithe::runner
package require lithe_verify::registry

namespace eval lithe_verify::rounds {
    namespace import ::lithe::cmdargs::lithe_error
}

# V: the verifier's record of the run; infos: lithe_verify::libinfo's, each
# with cond; names: the checks to run, in order; label: the batch's name in
# progress lines.  -> dict results (libpath -> the library's record of the
# checks' judgements, with keys) data (check -> libpath -> its data).
proc lithe_verify::rounds::run {V infos names label} {
    set jobs {}
    set plans {}
    set seen {}
    set tags {}
    foreach name $names {
        if {![lithe_verify::registry::has $name jobs]} continue
        set p [lithe_verify::registry::call $name jobs $V [on $name $infos]]
        add_jobs $name [dict get $p jobs] $label jobs seen tags
        dict set plans $name [dict get $p plan]
    }
    set outs [lithe::runner::run $jobs $label $tags]
    # further rounds: each check with a more step plans from the outputs so
    # far until it has none; one batch a round for all of them
    set going [lmap name [dict keys $plans] { expr {[lithe_verify::registry::has $name more] ? $name : [continue]} }]
    set round 1
    while {[llength $going]} {
        incr round
        set jobs {}
        set still {}
        foreach name $going {
            set p [lithe_verify::registry::call $name more $V [on $name $infos] [dict get $plans $name] $outs]
            dict set plans $name [dict get $p plan]
            if {![llength [dict get $p jobs]]} continue
            add_jobs $name [dict get $p jobs] $label jobs seen tags
            lappend still $name
        }
        set going $still
        if {![llength $jobs]} break
        set outs [dict merge $outs [lithe::runner::run $jobs "$label (round $round)" $tags]]
    }
    set data {}
    dict for {name plan} $plans {
        if {[lithe_verify::registry::has $name collect]} {
            dict set data $name [lithe_verify::registry::call $name collect $V [on $name $infos] $plan $outs]
        }
    }
    set results {}
    foreach info $infos {
        set lp [dict get $info path]
        set r {}
        foreach name $names {
            if {![lithe_verify::registry::has $name judge] || ![runs_on $name $info]} continue
            set D [expr {[dict exists $data $name $lp] ? [dict get $data $name $lp] : {}}]
            set r [dict merge $r [lithe_verify::registry::call $name judge $V $info $D]]
        }
        set keys {}
        foreach name $names {
            if {[lithe_verify::registry::has $name keys] && [runs_on $name $info]} {
                lappend keys {*}[lithe_verify::registry::call $name keys $r]
            }
        }
        dict set r keys $keys
        dict set results $lp $r
    }
    return [dict create results $results data $data]
}

# Whether a check runs on a library: on every library; on a planted fault's
# copy (its info's scope {check NAME target TARGET}) the check that planted
# it, which runs on the target alone, and every check that runs no deck
# (no jobs step: OpenSTA, Yosys, the coverage), on the whole copy, since a
# broken group can upset a whole library.  A check that runs decks judges
# no other check's fault: that check is the one to catch it, and the
# other's decks would repeat the library's own runs.
proc lithe_verify::rounds::runs_on {name info} {
    if {![dict exists $info scope]} { return 1 }
    return [expr {[dict get $info scope check] eq $name || ![lithe_verify::registry::has $name jobs]}]
}

# The libraries of infos a check runs on.
proc lithe_verify::rounds::on {name infos} {
    return [lmap info $infos { expr {[runs_on $name $info] ? $info : [continue]} }]
}

# A check's decks into the round's jobs: ids unique over every round and
# check (error 6503), each charged to the check in the run's costs.
proc lithe_verify::rounds::add_jobs {name list label jobsvar seenvar tagsvar} {
    upvar 1 $jobsvar jobs $seenvar seen $tagsvar tags
    foreach j $list {
        set id [lindex $j 0]
        if {[dict exists $seen $id]} {
            lithe_error 6503 "verify: checks [dict get $seen $id] and $name both have a deck $id"
        }
        dict set seen $id $name
        dict set tags $id "$label: $name"
        lappend jobs $j
    }
}
