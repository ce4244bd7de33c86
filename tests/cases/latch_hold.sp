* Long-hold reference of the latch's opening delay: the state held as long
* as a latch in a design holds it, set by the circuit.  Transparent with D
* at the old value, SLEEP_B closes the latch, D moves to the new value and
* is held HOLD before SLEEP_B opens the latch with the point's ramp.  The
* hold runs at ngspice's largest step (nothing moves but the leakage of
* the nodes between D's stacked transistors, which takes milliseconds at
* 25 C); from 100 ps before the opening edge the step is at most 1 ps.
.include "MODELS"
.include "NETLIST"
.option OPTIONS
.temp TEMP
Vpwr VPWR 0 VDD
Vpb VPB 0 VDD
Vgnd VGND 0 0
Vnb VNB 0 0
Ven SLEEP_B 0 PWL(0 VDD 50p VDD 70p 0 T_PRE 0 T_OPEN 0 T_RAMPED VDD)
Vd D 0 PWL(0 V_OLD 2.07n V_OLD 2.09n V_NEW)
Xcell PORTS SUBCKT
Cout Q 0 LOAD
.control
set nostepsizelimit
stop when time > T_FINE
tran 1p T_STOP
delete all
unset nostepsizelimit
stop when v(Q) CMP V_STOP
resume
meas tran pre_q find v(Q) at=T_PRE
meas tran dly trig v(SLEEP_B) val=V_IN rise=1 td=T_PRE targ v(Q) val=V_OUT DIR=1 td=T_PRE
.endc
.end
