* LITHE combinational delay deck
* cell {{CELL}}, arc {{RELATED_PIN}} -> {{PIN}} ({{TIMING_SENSE}}){{WHEN}}
* netlist: {{NETLIST_MODE}}; condition {{COND}}
* {{EXTRAPOLATION}}
* {{NPOINTS}} grid point(s): index_1 input transition, index_2 output load ({{UNITS}})
* thresholds: {{THRESHOLDS}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
* side inputs held at the arc's non-masking state
{{SIDE_INPUTS}}
* related pin: a linear ramp, set per point and edge by alter
{{STIMULUS}}
XDUT {{PORTS}} {{SUBCKT}}
CLOAD {{PIN}} 0 {{LOAD0}}

* one transient per point and input edge; each stops once the input ramp has
* ended and the output is 2% of the swing past its last trip point
.control
{{TMAX_INIT}}
{{POINTS}}
.endc
.end
