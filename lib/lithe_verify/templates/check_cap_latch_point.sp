* {{TAG}}, {{EDGE}}: current {{I}} A (transition {{SLEW}}), load {{LOAD}}; {{PRE_NOTE}}
{{ALTER_LOADS}}
alter Vhold dc = {{V0}}
alter @Idrive[pwl] = [ 0 0 {{TD}} 0 {{TD1}} {{I}} 1 {{I}} ]
{{STOP}}
tran {{TSTEP}} {{TSTOP}}
delete all
meas tran {{N}}_t when v({{PIN}})={{V1}} cross=1 td={{TD}}
{{LEVEL_MEASURES}}
