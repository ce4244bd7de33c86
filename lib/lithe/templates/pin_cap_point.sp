* point {{I1}},{{I2}}: input transition {{SLEW}}, load {{LOAD}}; {{PIN}} {{EDGE}}
{{ALTER_LOADS}}
alter @{{VSRC}}[pwl] = [ {{PWL}} ]
tran {{TSTEP}} {{TSTOP}}n 0 {{TMAX}}n
{{MEASURES}}
