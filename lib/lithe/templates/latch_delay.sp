* LITHE latch delay deck
* cell {{CELL}}, arc {{RELATED_PIN}} -> {{PIN}} ({{TIMING_TYPE}}, non_unate)
* netlist: {{NETLIST_MODE}}; condition {{COND}}
* {{EXTRAPOLATION}}
* {{NPOINTS}} grid point(s): index_1 input transition, index_2 output load ({{UNITS}})
* thresholds: {{THRESHOLDS}}
* each point: the latch is set to !V (transparent with {{DATA}} = !V, then
* closed), {{DATA}} moves to V while it is closed, and the enable's {{OPEN}}
* opens it: V = 1 gives cell_rise, V = 0 cell_fall
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
* data and enable: PWL sources, set per point by alter
V{{DATA}} {{DATA}} 0 PWL(0 0 1n 0)
V{{RELATED_PIN}} {{RELATED_PIN}} 0 PWL(0 0 1n 0)
XDUT {{PORTS}} {{SUBCKT}}
CLOAD {{PIN}} 0 {{LOAD0}}

* one transient per point and V; each stops once the enable's ramp has ended
* and the output is 2% of the swing past its last trip point
.control
{{TMAX_INIT}}
{{POINTS}}
.endc
.end
