* {{TAG}}: transition {{SLEW_NS}} ns, load {{LOAD_PF}} pF
alter Cout {{LOAD_F}}
alter @Vdrive[pulse] = [ {{V0}} {{V1}} {{DELAY_S}} {{RISE_S}} {{FALL_S}} {{WIDTH_S}} {{PERIOD_S}} ]
tran 1p {{STOP_S}}
meas tran {{TAG}}_vsettle find v({{PIN}}) at={{SETTLE_AT_S}}
meas tran {{TAG}}_d1 trig v({{RELATED_PIN}}) val={{VIN1}} {{IN1}}=1 targ v({{PIN}}) val={{VOUT1}} {{OUT1}}=1
meas tran {{TAG}}_s1 trig v({{PIN}}) val={{VS1A}} {{OUT1}}=1 targ v({{PIN}}) val={{VS1B}} {{OUT1}}=1
meas tran {{TAG}}_d2 trig v({{RELATED_PIN}}) val={{VIN2}} {{IN2}}=1 targ v({{PIN}}) val={{VOUT2}} {{OUT2}}=1
meas tran {{TAG}}_s2 trig v({{PIN}}) val={{VS2A}} {{OUT2}}=1 targ v({{PIN}}) val={{VS2B}} {{OUT2}}=1
meas tran {{TAG}}_q1 integ i(Vdrive) from=0 to={{SETTLE_AT_S}}
meas tran {{TAG}}_q2 integ i(Vdrive) from={{SETTLE_AT_S}} to={{STOP_S}}
