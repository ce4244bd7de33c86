* probe {{TAG}}: {{NOTE}}
alter @V{{DATA}}[pwl] = [ {{DATA_PWL}} ]
alter @V{{ENABLE}}[pwl] = [ {{ENABLE_PWL}} ]
alter CLOAD = {{LOAD}}
* the run ends settled by a stop, short of tstop (closing in on tstop by
* rounding, ngspice can fail with "timestep too small"), or where its
* verdict is known before then: {{ENDS}}
{{STOPS}}
tran {{TSTEP}} {{TSTOP}}n 0 {{TMAX}}n
{{LATE}}delete all
{{MEASURES}}
