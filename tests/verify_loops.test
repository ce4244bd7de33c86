# The verifier's latch loop (lithe_verify::loops) without ngspice: the loop
# finder on the kit's netlist and on netlists written here, the state
# levels' and the starting levels' checks on made-up ngspice output, and a
# latch's capacitance decks built from them.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::kit
package require lithe::extract
package require lithe::measure
package require lithe::runner
package require lithe_verify::loops
package require lithe_verify::libinfo
package require lithe_verify::vdeck_delay
package require lithe_verify::vdeck_cap
package require lithe_verify::check::caps

set dir [test_dir verify_loops]
set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
set rails {VGND VNB VPB VPWR}
set ports {D SLEEP_B VGND VNB VPB VPWR Q}
set vdd 1.8

# The devices of Magic's extraction of inputisolatch_1, {name d g s b model}:
# the D stack into the storage node a_476_47#, the keeper's stack back into
# it from a_629_21#, the inverters of the enable and the output.
set latch_devs {
    {X0 a_381_369# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt}
    {X1 a_575_47# a_27_47# a_476_47# VNB sky130_fd_pr__special_nfet_01v8}
    {X2 a_476_47# a_27_47# a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt}
    {X3 a_476_47# a_193_47# a_381_47# VNB sky130_fd_pr__special_nfet_01v8}
    {X4 VGND a_629_21# a_575_47# VNB sky130_fd_pr__special_nfet_01v8}
    {X5 Q a_476_47# VGND VNB sky130_fd_pr__nfet_01v8}
    {X6 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt}
    {X7 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8}
    {X8 VPWR a_629_21# a_560_413# VPB sky130_fd_pr__pfet_01v8_hvt}
    {X9 VGND a_476_47# a_629_21# VNB sky130_fd_pr__nfet_01v8}
    {X10 Q a_476_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt}
    {X11 VPWR a_476_47# a_629_21# VPB sky130_fd_pr__pfet_01v8_hvt}
    {X12 a_381_47# D VGND VNB sky130_fd_pr__nfet_01v8}
    {X13 VPWR SLEEP_B a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt}
    {X14 a_560_413# a_193_47# a_476_47# VPB sky130_fd_pr__pfet_01v8_hvt}
    {X15 VGND SLEEP_B a_27_47# VNB sky130_fd_pr__nfet_01v8}
}

# A subckt's text from devices {name d g s b model}, one X line each with
# Magic's geometry, and extra lines before .ends.
proc subckt {name ports devs {extra {}}} {
    set out [list ".subckt $name [join $ports]"]
    foreach d $devs {
        lassign $d n dn gn sn bn model
        lappend out "$n $dn $gn $sn $bn $model ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15"
    }
    lappend out {*}$extra .ends
    return "[join $out \n]\n"
}

proc write_net {name text} {
    set f [open [file join $::dir $name] w]
    puts -nonewline $f $text
    close $f
    return [file join $::dir $name]
}

# An inverter from in to out, {name d g s b model} x 2.
proc inverter {tag in out} {
    list [list XP$tag $out $in VPWR VPB sky130_fd_pr__pfet_01v8_hvt] [list XN$tag $out $in VGND VNB sky130_fd_pr__nfet_01v8]
}

test verify-loops-1 {the kit's netlist of inputisolatch_1: the loop nodes are the storage node and the keeper's input} -body {
    set kit [lithe::kit::resolve sky130A tt 1.8]
    lithe_verify::loops::find [lithe::extract::kit_subckt $kit $cell] $cell $rails "kit netlist"
} -result {a_476_47# a_629_21#}

test verify-loops-2 {the extracted netlist's devices (Magic's names and geometry, C lines beside them) give the same two nodes} -body {
    set text [subckt ${cell}__ext $ports $latch_devs {{C0 a_27_47# a_476_47# 0.02693f} {C1 a_476_47# a_629_21# 0.24204f}}]
    lithe_verify::loops::find $text ${cell}__ext $rails "extracted"
} -result {a_476_47# a_629_21#}

test verify-loops-3 {a chain of inverters has no loop: error 6046} -body {
    set devs [concat [inverter 1 A b] [inverter 2 b c] [inverter 3 c Y]]
    list [catch {lithe_verify::loops::find [subckt chain {A VGND VNB VPB VPWR Y} $devs] chain $rails "cell chain"} m] $m
} -match glob -result {1 {Error 6046: cell chain: no feedback loop in subckt chain; a latch has one}}

test verify-loops-4 {two latches (two cross-coupled pairs) are two loops: error 6046 naming both} -body {
    set devs [concat [inverter 1 a b] [inverter 2 b a] [inverter 3 c d] [inverter 4 d c] [inverter 5 D a] [inverter 6 D c]]
    list [catch {lithe_verify::loops::find [subckt two {D VGND VNB VPB VPWR} $devs] two $rails "cell two"} m] $m
} -match glob -result {1 {Error 6046: cell two: 2 feedback loops (a <-> b; c <-> d) in subckt two; a latch has one}}

test verify-loops-5 {M lines: the same devices as M lines give the same nodes; no MOSFET at all is error 6047} -body {
    set text [string map {"\nX" "\nM"} [subckt lat $ports $latch_devs]]
    set none ".subckt empty A Y\nR1 A Y 100\n.ends\n"
    list [regexp -all {\nM\d+ } $text] [lithe_verify::loops::find $text lat $rails "M lines"] \
        [catch {lithe_verify::loops::find $none empty $rails "cell empty"} m] $m
} -match glob -result {16 {a_476_47# a_629_21#} 1 {Error 6047: cell empty: no MOSFET in subckt empty*}}

test verify-loops-6 {continuation lines: a device split over + lines (after blanks, with CRLF line ends) is one device with its four nodes} -body {
    set text [subckt lat $ports $latch_devs]
    # X2 and X14, the storage node's pull-ups, split inside their nodes
    set split [regsub {\nX2 a_476_47# a_27_47# } $text "\nX2 a_476_47#\n+ a_27_47#\n  + "]
    set split [regsub {\nX14 a_560_413# } $split "\r\nX14\r\n+ a_560_413#\r\n+ "]
    set devs [lithe_verify::loops::devices $split lat]
    list [llength $devs] [lsearch -inline -index 1 [lsearch -all -inline -index 2 $devs a_27_47#] a_476_47#] \
        [lsearch -inline -index 1 $devs a_560_413#] [lithe_verify::loops::find $split lat $rails "continued"]
} -result {16 {mos a_476_47# a_27_47# a_381_369# VPB} {mos a_560_413# a_193_47# a_476_47# VPB} {a_476_47# a_629_21#}}

test verify-loops-7 {m=N: parallel devices merged into one with m=2 (and a parameter written with blanks round =) keep their nodes} -body {
    set text [subckt lat $ports $latch_devs]
    set text [regsub {(\nX5 [^\n]*)} $text {\1 m=2}]
    set text [regsub {(\nX11 [^\n]*)} $text {\1 m = 3}]
    set devs [lithe_verify::loops::devices $text lat]
    list [llength $devs] [lsearch -inline -index 1 $devs Q] [lindex $devs 11] [lithe_verify::loops::find $text lat $rails "m=N"]
} -result {16 {mos Q a_476_47# VGND VNB} {mos VPWR a_476_47# a_629_21# VPB} {a_476_47# a_629_21#}}

# An rc extraction's wiring: each terminal of a signal net a node of its
# own (NET.tK), each tied to the net by a resistor, and each rail a hub
# (RAIL.n0) behind a resistor from the port.
proc rc_text {devs {wires 1}} {
    set k 0
    set rdevs {}
    set res {}
    foreach d $devs {
        set nd [lrange $d 0 0]
        foreach n [lrange $d 1 3] {
            set t [string map {# ""} $n].t[incr k]
            lappend nd $t
            if {$wires} {
                lappend res [expr {$n in {VPWR VGND} ? "R$k $n.n0 $t 0.001" : "R$k $n $t 12.5"}]
            }
        }
        lappend rdevs [concat $nd [lrange $d 4 end]]
    }
    if {$wires} { lappend res "Rp VPWR VPWR.n0 20.5" "Rg VGND VGND.n0 31.6" }
    return [subckt lat_rc $::ports $rdevs $res]
}

test verify-loops-8 {an rc netlist: resistors join a net's terminals into one net, named by its port-side name, and a rail's wiring into the rail; without them there is no loop} -body {
    set rc [rc_text $latch_devs]
    set bare [rc_text $latch_devs 0]
    list [regexp -all {\nR} $rc] [lithe_verify::loops::find $rc lat_rc $rails "rc"] \
        [catch {lithe_verify::loops::find $bare lat_rc $rails "rc without R"} m] $m
} -match glob -result {50 {a_476_47# a_629_21#} 1 {Error 6046: rc without R: no feedback loop*}}

# ---- the state levels, on the test library's latch and made-up output
set lib [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
set info [lithe_verify::libinfo::read $lib]
set netfile [write_net lat.spice [subckt ${cell}__ext $ports $latch_devs]]
set net [dict create netlist $netfile subckt ${cell}__ext ports $ports]
proc V_of {net} {
    dict create dir [file dirname $::lib] libraries [dict create [file tail $::lib] {corner tt vdd 1.8 temp 150}] \
        options noinit cells [dict create $::cell [dict create mode extracted \
            nets [dict create extracted $net] models [dict create extracted models.spice]]]
}
# The runner answers every deck with ::made_up; the decks it was given are
# in ::ran.
set made_up ""
set ran {}
proc lithe::runner::run {decks {label run} {tags {}}} {
    lappend ::ran {*}$decks
    set out {}
    foreach d $decks { dict set out [lindex $d 0] $::made_up }
    return $out
}
proc ngspice_print {args} {
    join [lmap {n v} $args { format "%s = %s" $n $v }] \n
}
set in1 [expr {0.0099 * $vdd}]
set out1 [expr {0.0101 * $vdd}]

test verify-loops-9 {the state deck: the latch transparent, D low then high; levels within 1% of VDD of a rail (0.99% off) are that rail} -body {
    set ::ran {}
    set ::made_up [ngspice_print s0_0 [expr {$vdd - $in1}] s0_1 $in1 s1_0 [expr {-$in1}] s1_1 [expr {$vdd - $in1}]]
    set V [lithe_verify::loops::prepare [V_of $net]]
    set deck [lindex $::ran 0 1]
    list [expr {$in1 < 0.01 * $vdd}] [llength $::ran] [lindex $::ran 0 0] [regexp -line {^Vtie_SLEEP_B SLEEP_B 0 1.8$} $deck] \
        [regexp -line {^Vtie_D D 0 0$} $deck] [regexp -line {^alter Vtie_D dc 1.8$} $deck] \
        [regexp -line {^let s1_1 = v\(xcell.a_629_21#\)$} $deck] [dict get $V cells $cell nets extracted loops]
} -result [list 1 1 verify/latch_state/$cell/extracted 1 1 1 1 {nodes {a_476_47# a_629_21#} levels {0 {1 0} 1 {0 1}}}]

test verify-loops-10 {a level 1.01% of VDD from its rail is error 6048; a loop node at one rail for both values, 6049; no level printed, 6039} -body {
    set mid [ngspice_print s0_0 [expr {$vdd - $out1}] s0_1 0 s1_0 0 s1_1 $vdd]
    set same [ngspice_print s0_0 $vdd s0_1 0 s1_0 $vdd s1_1 $vdd]
    set none "Error: no such vector s0_0"
    lmap o [list $mid $same $none] {
        set ::made_up $o
        list [expr {$out1 > 0.01 * $vdd}] [catch {lithe_verify::loops::prepare [V_of $::net]} m] $m
    }
} -match glob -result [list \
    {1 1 {Error 6048: verify lithe_sky130_fd_sc_hd__tt_150C_1v80: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 (extracted netlist) at 150.0 C: loop node a_476_47# with the latch transparent and the data giving 0: 1.7818 V, not within 1% of VDD of a rail (1.8 V)}} \
    {1 1 {Error 6049: *: loop node a_476_47# sits at VDD whichever value the latch stores*}} \
    {1 1 {Error 6039: *loop node a_476_47# with the latch transparent and the data giving 0: the state deck printed no level*}}]

# The net as prepare leaves it.
set lnet [dict replace $net loops {nodes {a_476_47# a_629_21#} levels {0 {1 0} 1 {0 1}}}]

proc arc_of {info type} {
    foreach a [dict get $info cells $::cell arcs] {
        if {[dict get $a timing_type] eq $type} { return $a }
    }
    error "no $type arc"
}

test verify-loops-11 {the delay deck's starting levels: a loop node 1.01% of VDD from its level when the edge starts is error 6018, 0.99% passes} -body {
    set arc [arc_of $info rising_edge]
    set parts [lithe_verify::vdeck_delay::edge_deck $info $cell $arc $lnet models.spice noinit {{g0_0 0.01 0.0005}} 1]
    # storing 0 (part stored0): the output low, a_476_47# high, a_629_21# low
    lassign [lsearch -inline -index 0 $parts stored0] - text plan
    set base {g0_0_r_v0 0.0 g0_0_r_tm 1e-10 g0_0_r_ta 9e-11 g0_0_r_tb 1.1e-10 g0_0_r_l0 1.8 g0_0_r_l1 0.0}
    set r {}
    foreach off [list $in1 $out1] {
        set vals [dict replace $base g0_0_r_l0 [expr {$vdd - $off}]]
        lappend r [catch {lithe_verify::vdeck_delay::delay_results $info $cell $arc $plan $vals} m] $m
    }
    list [regexp -line {^\.ic v\(xcell.a_476_47#\)=1.8 v\(xcell.a_629_21#\)=0$} $text] [expr {$in1 < 0.01 * $vdd && $out1 > 0.01 * $vdd}] {*}$r
} -match glob -result {1 1 0 {g0_0 {cell_rise *}} 1 {Error 6018: verify *: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 arc SLEEP_B->Q point g0_0 at 150.0 C: the latch's loop node a_476_47# at 1.782 V, not 1.80 V, when the input edge starts}}

# ---- the capacitance decks of a latch's enable
test verify-loops-12 {SLEEP_B's capacitance decks: the rise starts closed storing the data's 0, .ic on the loop nodes and its levels measured; the fall starts open, no .ic; D and a cell without a latch, one deck} -body {
    set parts [lithe_verify::vdeck_cap::cap_deck $info $cell SLEEP_B $lnet models.spice noinit {{c0_0 0.01 0.0005} {c0_1 0.5 0.0005}}]
    lassign [lindex $parts 0] p0 t0 plan0
    lassign [lindex $parts 1] p1 t1 plan1
    set dparts [lithe_verify::vdeck_cap::cap_deck $info $cell D $lnet models.spice noinit {{c0_0 0.01 0.0005}}]
    set other sky130_fd_sc_hd__lpflow_isobufsrc_1
    set oparts [lithe_verify::vdeck_cap::cap_deck $info $other A [dict create netlist x.spice subckt x ports {A SLEEP VGND VNB VPB VPWR X}] models.spice noinit {{c0_0 0.01 0.0005}}]
    list $p0 $p1 [regexp -line {^\.ic v\(xcell.a_476_47#\)=1.8 v\(xcell.a_629_21#\)=0$} $t0] [regexp -line {^Vtie_D D 0 0$} $t0] \
        [regexp -all -line {^alter Vhold dc = 0$} $t0] [regexp -all -line {^meas tran c0_\d_r_o0 find v\(Q\) at=5e-11$} $t0] \
        [lmap p $plan0 { list [lindex $p 0] [lindex $p 1] [lindex $p 5] }] \
        [regexp {\n\.ic } $t1] [regexp -all -line {^alter Vhold dc = 1.8$} $t1] [lmap p $plan1 { lindex $p 5 }] \
        [llength $dparts] [lindex $dparts 0 0] [regexp {\n\.ic } [lindex $dparts 0 1]] \
        [llength $oparts] [lindex $oparts 0 0] [regexp -line {^\* LITHE verifier deck: pin capacitance by a constant current$} [lindex $oparts 0 1]] \
        [regexp {\n\.ic } [lindex $oparts 0 1]]
} -result {stored0 open 1 1 2 2 {{c0_0 rise {{c0_0_r_l0 1.8 {the latch's loop node a_476_47#}} {c0_0_r_l1 0.0 {the latch's loop node a_629_21#}} {c0_0_r_o0 0.0 {output Q}}}} {c0_1 rise {{c0_1_r_l0 1.8 {the latch's loop node a_476_47#}} {c0_1_r_l1 0.0 {the latch's loop node a_629_21#}} {c0_1_r_o0 0.0 {output Q}}}}} 0 2 {{} {}} 1 {} 0 1 {} 1 0}

test verify-loops-13 {a capacitance run whose loop node or output is 1.01% of VDD off when the current starts is error 6051, 0.99% passes; a level not measured, 6050; a latch deck with no loop nodes prepared, 6019} -body {
    set parts [lithe_verify::vdeck_cap::cap_deck $info $cell SLEEP_B $lnet models.spice noinit {{c0_0 0.01 0.0005}}]
    set plan [lindex $parts 0 2]
    set base {c0_0_r_t 6.5e-11 c0_0_r_l0 1.8 c0_0_r_l1 0.0 c0_0_r_o0 0.0}
    set r {}
    foreach vals [list [dict replace $base c0_0_r_l1 $in1] [dict replace $base c0_0_r_l1 $out1] \
            [dict replace $base c0_0_r_o0 [expr {-$out1}]] [dict remove $base c0_0_r_o0]] {
        lappend r [catch {lithe_verify::vdeck_cap::cap_results $info $cell SLEEP_B $plan $vals} m] $m
    }
    lappend r [catch {lithe_verify::vdeck_cap::cap_deck $info $cell SLEEP_B $net models.spice noinit {{c0_0 0.01 0.0005}}} m] $m
    list [expr {$in1 < 0.01 * $vdd && $out1 > 0.01 * $vdd}] {*}$r
} -match glob -result {1 0 {c0_0 {rise_capacitance *}} 1 {Error 6051: verify lithe_sky130_fd_sc_hd__tt_150C_1v80: cell sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B point c0_0 rise at 150.0 C: the latch's loop node a_629_21# at 0.018 V, not 0.00 V, when the current starts*} 1 {Error 6051: *: output Q at -0.018 V, not 0.00 V, when the current starts*} 1 {Error 6050: *point c0_0 rise at 150.0 C: measure c0_0_r_o0 (output Q when the current starts) failed} 1 {Error 6019: *no loop nodes for the netlist*}}

test verify-loops-14 {the caps check's prepare finds the loop nodes where no check before it did, and leaves them where one did} -body {
    set ::ran {}
    set ::made_up [ngspice_print s0_0 $vdd s0_1 0 s1_0 0 s1_1 $vdd]
    set V1 [lithe_verify::check::caps::prepare [V_of $net]]
    set n1 [llength $::ran]
    set V2 [lithe_verify::check::caps::prepare [V_of $lnet]]
    list $n1 [dict get $V1 cells $cell nets extracted loops] [llength $::ran] [expr {$V2 eq [V_of $lnet]}]
} -result {1 {nodes {a_476_47# a_629_21#} levels {0 {1 0} 1 {0 1}}} 1 1}

cleanupTests
