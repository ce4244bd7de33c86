* {{TAG}}: {{NOTE}}
alter @Venable[pwl] = [ {{ENABLE_PWL}} ]
alter @Vdata[pwl] = [ {{DATA_PWL}} ]
alter @Vguard[pwl] = [ {{GUARD_PWL}} ]
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
let tlast = time[length(time) - 1]
if tlast < {{TSHORT}}
  tran {{TSTEP}} {{TSTOP}}
end
meas tran {{N}}_tq when v(qx)={{VM}} {{DIR}}=1
meas tran {{N}}_qe find v({{OUT}}) at={{TSETTLE}}
meas tran {{N}}_qmin min v({{OUT}}) from={{TFROM}} to={{TSETTLE}}
meas tran {{N}}_qmax max v({{OUT}}) from={{TFROM}} to={{TSETTLE}}
destroy all
