* point {{I1}},{{I2}}: enable transition {{SLEW}}, load {{LOAD}}: {{PIN}} {{OUT_EDGE}}
alter CLOAD {{LOAD_F}}
alter @V{{RELATED_PIN}}[pwl] = [ {{ENABLE_PWL}} ]
{{STOP}}
tran {{TSTEP}} {{TSTOP}}n 0 ${{TMAX}}
delete all
{{MEASURES}}
{{NEXT_TMAX}}
