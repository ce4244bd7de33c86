* point {{I1}},{{I2}}: input transition {{SLEW}} ns, load {{LOAD}} pF; {{RELATED_PIN}} {{IN_EDGE}} -> {{PIN}} {{OUT_EDGE}}
alter CLOAD {{LOAD}}p
alter @{{VSRC}}[pwl] = [ {{PWL}} ]
tran {{TSTEP}} {{TSTOP}}n
meas tran {{DELAY_NAME}} trig v({{RELATED_PIN}}) val={{VIN_TH}} {{IN_EDGE}}=1 targ v({{PIN}}) val={{VOUT_TH}} {{OUT_EDGE}}=1
meas tran {{SLEW_NAME}} trig v({{PIN}}) val={{VSLEW_FROM}} {{OUT_EDGE}}=1 targ v({{PIN}}) val={{VSLEW_TO}} {{OUT_EDGE}}=1
meas tran {{CHARGE_NAME}} integ i({{VSRC}}) from=0 to={{TSTOP}}n
