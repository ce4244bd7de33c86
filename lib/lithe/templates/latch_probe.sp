* LITHE latch {{KIND}} deck, bisection round {{ROUND}}
* cell {{CELL}}, arc {{ARC}}
* netlist: {{NETLIST_MODE}}; condition {{COND}}
* {{EXTRAPOLATION}}
* criterion: {{CRITERION}}
* {{NPROBES}} probe(s), each a transient that ends settled ({{UNITS}})
* thresholds: {{THRESHOLDS}}
{{OPTIONAL}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
* data and enable: PWL sources, set per probe by alter
V{{DATA}} {{DATA}} 0 PWL(0 0 1n 0)
V{{ENABLE}} {{ENABLE}} 0 PWL(0 0 1n 0)
XDUT {{PORTS}} {{SUBCKT}}
* the load on the output, set per probe by alter
CLOAD {{OUTPUT}} 0 {{LOAD}}
{{NODESET}}

.control
{{PROBES}}
.endc
.end
