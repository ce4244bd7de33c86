* LITHE verifier deck (independent of the characteriser's templates)
* library {{LIBRARY}}: cell {{CELL}}, timing arc {{RELATED_PIN}} -> {{PIN}}, {{TIMING_SENSE}}{{WHEN}}
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* a PULSE driver gives one input edge per transient; the output's direction
* comes from the library's function, the tables it is checked against from
* the library's timing_sense
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

{{RAILS}}
{{TIES}}
Vdrive {{RELATED_PIN}} 0 PULSE(0 {{VDD}} 50p 10p 10p 1 2)
Xcell {{CONNECTIONS}} {{SUBCKT}}
Cout {{PIN}} 0 1f

.control
{{POINTS}}
.endc
.end
