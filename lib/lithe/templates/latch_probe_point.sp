* probe {{TAG}}: {{NOTE}}
alter @V{{DATA}}[pwl] = [ {{DATA_PWL}} ]
alter @V{{ENABLE}}[pwl] = [ {{ENABLE_PWL}} ]
tran {{TSTEP}} {{TSTOP}}n 0 {{TMAX}}
* a transient that stops short of its end (ngspice's "timestep too small"
* when its time points close in on a breakpoint by rounding) runs again
* with another largest step
let tlast = time[length(time) - 1]
if tlast < {{TSTOP_S}}
  tran {{TSTEP}} {{TSTOP}}n 0 {{TMAX_RETRY}}
end
{{MEASURES}}
