* A stand-in for .ci/cost.sp in the throwaway copies tests/ci.test runs
* .ci/run in: a ring of three level-1 inverters, no kit, a fraction of a
* second, with the "period" measure .ci/run reads.  The real deck loads the
* kit's models and takes seconds; the copies test what .ci/run does with
* its result, not the machine's speed.
.model nm nmos level=1 vto=0.5 kp=100u
.model pm pmos level=1 vto=-0.5 kp=50u
.subckt inv a y vdd
M1 y a vdd vdd pm w=2u l=0.2u
M2 y a 0 0 nm w=1u l=0.2u
C1 y 0 5f
.ends
VDD vdd 0 1.8
X1 n1 n2 vdd inv
X2 n2 n3 vdd inv
X3 n3 n1 vdd inv
.ic v(n1)=0
.control
tran 1p 5n 0 1p
meas tran period trig v(n1) val=0.9 rise=3 targ v(n1) val=0.9 rise=4
.endc
.end
