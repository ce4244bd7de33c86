# The simulated netlist's canonical form: identical devices in parallel
# (the fingers of a wide transistor) stand as one with m=N, anything else
# as it was.  No simulator runs here; tests/ci_sample.test simulates the
# merged netlists, and the verifier's runs of them agree with the
# characteriser's entries.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::extract

set block {.subckt cell A Y VGND VPWR VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=0.65 l=0.15
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X6 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15 m=2
X7 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15 m=2
C0 A VGND 1.5f
.ends
}

test extract-merge-1 {three identical fingers are one device with m=3; a finger with its terminals swapped, one with other geometry and devices with an m of their own stay as they are, in order} -body {
    lithe::extract::merge_parallel $block
} -result {.subckt cell A Y VGND VPWR VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15 m=3
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=0.65 l=0.15
X6 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15 m=2
X7 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15 m=2
C0 A VGND 1.5f
.ends
}

test extract-merge-3 {a netlist with nothing to merge is unchanged} -body {
    set b ".subckt c A Y\nX0 Y A VGND VNB nfet w=1 l=0.15\nX1 Y A VPWR VPB pfet w=1 l=0.15\n.ends\n"
    expr {[lithe::extract::merge_parallel $b] eq $b}
} -result 1

cleanupTests
