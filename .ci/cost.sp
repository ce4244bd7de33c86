* CI's reference deck: a fixed amount of ngspice work, run at the start of
* every CI run so that its wall time can be stated in units of this deck's,
* a figure that moves with what CI does and not with the machine it runs on.
* The kit's tt models are loaded whole and a 15-stage ring of minimum
* inverters (pfet_01v8_hvt 1.0 um, nfet_01v8 0.65 um) runs for 10 ns at
* 1 ps.  .ci/run puts the kit's folder in place of PDK_ROOT below.
.lib "{{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option scale=1e-6
.temp 25
.subckt inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
VDD vdd 0 1.8
X1 n1 n2 vdd 0 inv
X2 n2 n3 vdd 0 inv
X3 n3 n4 vdd 0 inv
X4 n4 n5 vdd 0 inv
X5 n5 n6 vdd 0 inv
X6 n6 n7 vdd 0 inv
X7 n7 n8 vdd 0 inv
X8 n8 n9 vdd 0 inv
X9 n9 n10 vdd 0 inv
X10 n10 n11 vdd 0 inv
X11 n11 n12 vdd 0 inv
X12 n12 n13 vdd 0 inv
X13 n13 n14 vdd 0 inv
X14 n14 n15 vdd 0 inv
X15 n15 n1 vdd 0 inv
.ic v(n1)=0
.control
tran 1p 10n 0 1p
meas tran period trig v(n1) val=0.9 rise=3 targ v(n1) val=0.9 rise=4
.endc
.end
