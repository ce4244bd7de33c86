* LITHE monitor: a {{STAGES}}-stage ring oscillator of {{CELL}}
* {{TEMP}} C ({{COND}}); netlist {{NETLIST}}
* each stage drives the next and {{WIRE}} of wiring capacitance; no enable:
* the ring starts from alternating levels (.ic, released after the
* operating point) and is read once it has settled, after {{SETTLE}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at the library's voltage_map level
{{RAILS}}
* the stages: stage k from node r<k-1> to node r<k>, r0 being r{{STAGES}}
{{STAGE_LINES}}
.ic {{IC}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
{{MEASURES}}
.endc
.end
