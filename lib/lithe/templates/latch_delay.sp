* LITHE latch delay deck
* cell {{CELL}}, arc {{RELATED_PIN}} -> {{PIN}} ({{TIMING_TYPE}}, non_unate), {{DATA}} = {{V}}
* netlist: {{NETLIST_MODE}}; condition {{COND}}
* {{EXTRAPOLATION}}
* {{NPOINTS}} grid point(s): index_1 input transition, index_2 output load ({{UNITS}})
* thresholds: {{THRESHOLDS}}
* each point starts settled: the latch closed and storing {{NV}}, {{DATA}} held
* at {{V}} long before the edge (the operating point, picked by the .nodeset
* on its feedback loop); the enable's {{OPEN}} opens it: {{DATA}} = 1 gives
* cell_rise, 0 cell_fall
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
V{{DATA}} {{DATA}} 0 {{DATA_LEVEL}}
* the enable: a PWL source, set per point by alter
V{{RELATED_PIN}} {{RELATED_PIN}} 0 PWL(0 {{ENABLE_CLOSED}} 1n {{ENABLE_CLOSED}})
XDUT {{PORTS}} {{SUBCKT}}
CLOAD {{PIN}} 0 {{LOAD0}}
{{NODESET}}

* one transient per point; each stops once the enable's ramp has ended
* and the output is 2% of the swing past its last trip point; each checks
* its starting levels (st_*: the loop nodes and the output at t=0)
.control
{{TMAX_INIT}}
{{POINTS}}
.endc
.end
