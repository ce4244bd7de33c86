* {{TAG}}, stored {{OLD}}, data at {{NEW}}: transition {{SLEW}}, load {{LOAD}}; output {{OUT_DIR}}
alter Cout {{LOAD_F}}
alter @Vclock[pwl] = [ {{CLOCK_PWL}} ]
{{STOP}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
delete all
meas tran {{N}}_v0 find v({{PIN}}) at={{T_OPEN}}
{{LOOP_MEASURES}}
meas tran {{N}}_tm when v({{PIN}})={{VM}} {{OUT_DIR}}=1 td={{T_OPEN}}
meas tran {{N}}_ta when v({{PIN}})={{VA}} {{OUT_DIR}}=1 td={{T_OPEN}}
meas tran {{N}}_tb when v({{PIN}})={{VB}} {{OUT_DIR}}=1 td={{T_OPEN}}
