* {{TAG}}: {{NOTE}}
alter @Venable[pwl] = [ {{ENABLE_PWL}} ]
alter @Vdata[pwl] = [ {{DATA_PWL}} ]
alter @Vguard[pwl] = [ {{GUARD_PWL}} ]
alter Cload = {{LOAD_F}}
* ends by a stop just after the guard step: a run that closes in on its
* tstop can stop short of it ("timestep too small"); or earlier, where its
* verdict is known: {{ENDS}}
stop when time > {{TSHORT}}
{{STOPS}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
delete all
* optional measures (a run that ends before its settled level has none, and a hold probe's output crosses neither level): {{N}}_tq {{N}}_tf {{N}}_qe
meas tran {{N}}_q0 find v({{OUT}}) at={{TFROM}}
{{LOOP_MEASURES}}
meas tran {{N}}_te max time
let {{N}}_qz = v({{OUT}})[length(v({{OUT}})) - 1]
print {{N}}_qz
meas tran {{N}}_tq when v(qx)={{VM}} {{DIR}}=1
meas tran {{N}}_tf when v(qx)={{VF}} {{DIR}}=1
meas tran {{N}}_qe find v({{OUT}}) at={{TSETTLE}}
meas tran {{N}}_qmin min v({{OUT}}) from={{TFROM}} to={{TSETTLE}}
meas tran {{N}}_qmax max v({{OUT}}) from={{TFROM}} to={{TSETTLE}}
destroy all
