* point {{I1}},{{I2}}: input transition {{SLEW}}, load {{LOAD}}; {{RELATED_PIN}} {{IN_EDGE}} -> {{PIN}} {{OUT_EDGE}}
alter CLOAD {{LOAD_F}}
alter @{{VSRC}}[pwl] = [ {{PWL}} ]
{{STOP}}
tran {{TSTEP}} {{TSTOP}}n 0 ${{TMAX}}
delete all
{{MEASURES}}
{{NEXT_TMAX}}
