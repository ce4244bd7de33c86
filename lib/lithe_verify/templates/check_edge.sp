* LITHE verifier deck (independent of the characteriser's templates)
* library {{LIBRARY}}: cell {{CELL}}, timing arc {{RELATED_PIN}} -> {{PIN}}, {{TIMING_TYPE}} ({{TIMING_SENSE}}){{WHEN}}
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* The latch ({{LATCH}}) gets its stored value from the
* circuit, not from .ic.  Each transient starts transparent ({{RELATED_PIN}} at
* {{OPEN_V}} V: the DC operating point is then unique) with the data at the old
* value; {{RELATED_PIN}} closes the latch with a sharp edge, the data moves to the
* new value while it is closed, and {{RELATED_PIN}} opens it with the point's
* transition: the measured edge.  The output's levels come from the
* library's function of the latch's state, the tables it is checked against
* from the value the output takes.
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

{{RAILS}}
{{TIES}}
Vclock {{RELATED_PIN}} 0 PWL(0 {{OPEN_V}} 1 {{OPEN_V}})
{{DATA}}
Xcell {{CONNECTIONS}} {{SUBCKT}}
Cout {{PIN}} 0 1f

.control
{{POINTS}}
.endc
.end
