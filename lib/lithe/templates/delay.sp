* LITHE delay deck
* cell {{CELL}}, arc {{RELATED_PIN}} -> {{PIN}} ({{TIMING_SENSE}})
* netlist: {{NETLIST_MODE}}; corner {{CORNER}}; {{TEMP}} C; VDD {{VDD}} V
* {{EXTRAPOLATION}}
* {{NPOINTS}} grid point(s): index_1 input transition (ns), index_2 output load (pF)
* thresholds: {{THRESHOLDS}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
* related pin: a linear ramp, set per point and edge by alter
{{STIMULUS}}
{{SIDE_INPUTS}}
XDUT {{PORTS}} {{SUBCKT}}
CLOAD {{PIN}} 0 {{LOAD0}}

.control
{{POINTS}}
.endc
.end
