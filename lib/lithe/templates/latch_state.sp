* LITHE latch state deck (for {{TAG}})
* cell {{CELL}}: the levels of its feedback-loop nodes ({{LOOP}}) and of
* {{OUTPUT}} when it stores 0 and 1, each the operating point of the
* transparent latch ({{ENABLE}} active) with {{DATA}} at the value: a unique
* point.  The decks that start closed take these levels for their .nodeset.
* netlist: {{NETLIST_MODE}}; condition {{COND}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
V{{DATA}} {{DATA}} 0 PWL(0 0 1n 0)
V{{ENABLE}} {{ENABLE}} 0 {{ON}}
XDUT {{PORTS}} {{SUBCKT}}

* a transient of two time steps: its t=0 is the operating point
.control
{{BLOCKS}}
.endc
.end
