* LITHE verifier deck: a latch's {{TIMING_TYPE}} by the criterion of doc/latch-criterion.md
* library {{LIBRARY}}: cell {{CELL}}, pin {{PIN}} related to {{RELATED_PIN}}, latch {{STATE}} (data {{DATA}}, enable {{ENABLE}})
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* {{START}}
* The edges, their trip points and derate come from the library's header.
* {{OUT}} carries each probe's load (alter Cload): the lightest, the heaviest
* (its max_capacitance) or the one the library says rules the entry.  qx is {{OUT}}
* plus a guard step just after each probe has settled, so that the crossing
* measure always has a value: a crossing found at the guard means {{OUT}}
* never crossed.
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

{{RAILS}}
Venable {{ENABLE}} 0 PWL(0 {{VDD}} 1 {{VDD}})
Vdata {{DATA}} 0 PWL(0 0 1 0)
Vguard guard 0 PWL(0 0 1 0)
Eqx qx guard {{OUT}} 0 1
Xcell {{CONNECTIONS}} {{SUBCKT}}
Cload {{OUT}} 0 {{LOAD_F}}
{{IC}}

.control
{{PROBES}}
.endc
.end
