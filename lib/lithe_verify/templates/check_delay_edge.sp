* {{TAG}}, input {{IN_EDGE}}: transition {{SLEW}}, load {{LOAD}}; output {{OUT_DIR}}
alter Cout {{LOAD_F}}
alter @Vdrive[pulse] = [ {{V0}} {{V1}} {{TD}} {{TR}} {{TR}} 1 2 ]
{{STOP}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
delete all
meas tran {{N}}_v0 find v({{PIN}}) at={{TD}}
meas tran {{N}}_tm when v({{PIN}})={{VM}} {{OUT_DIR}}=1
meas tran {{N}}_ta when v({{PIN}})={{VA}} {{OUT_DIR}}=1
meas tran {{N}}_tb when v({{PIN}})={{VB}} {{OUT_DIR}}=1
