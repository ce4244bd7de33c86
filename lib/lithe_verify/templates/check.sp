* LITHE verifier deck (independent of the characteriser's templates)
* library {{LIBRARY}}: cell {{CELL}}, timing arc {{RELATED_PIN}} -> {{PIN}}, {{TIMING_SENSE}}
* {{TEMP}} C read from the library's operating_conditions; netlist {{NETLIST}}
* points between the table's indices, one transient with both input edges each
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option noinit
.temp {{TEMP}}

{{RAILS}}
{{TIES}}
Vdrive {{RELATED_PIN}} 0 PULSE({{V0}} {{V1}} 50p 10p 10p 1n 10n)
Xcell {{CONNECTIONS}} {{SUBCKT}}
Cout {{PIN}} 0 1f

.control
{{POINTS}}
.endc
.end
