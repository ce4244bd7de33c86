* LITHE verifier deck (independent of the characteriser's templates)
* library {{LIBRARY}}: cell {{CELL}}, timing arc {{RELATED_PIN}} -> {{PIN}}, {{TIMING_TYPE}} ({{TIMING_SENSE}}){{WHEN}}
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* The state before the measured edge is the settled one, the data held long
* before it: the DC operating point of the closed latch ({{LATCH}})
* with the data already at the new value {{NEW}} and the latch storing {{OLD}}.  A
* transient that closes the latch and then moves the data leaves nodes of
* the data's stack drifting: on inputisolatch_1 at 25 C the opening delay
* is 2.3% off the operating point's 2 ns after the data moved, 0.9% after
* 20 us, under 0.01 ps after 2 ms.  Every source is at its pre-edge level
* from t=0 ({{RELATED_PIN}} at {{CLOSED_V}} V); the stored value is chosen by .ic on the
* latch's loop nodes ({{NODES}}), without uic: the operating
* point is solved with them held at their levels, then they are released.
* {{RELATED_PIN}} opens the latch with the point's transition: the measured edge.
* The output's levels come from the library's function of the latch's
* state, the tables it is checked against from the value the output takes.
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

{{RAILS}}
{{TIES}}
Vclock {{RELATED_PIN}} 0 PWL(0 {{CLOSED_V}} 1 {{CLOSED_V}})
{{DATA}}
Xcell {{CONNECTIONS}} {{SUBCKT}}
Cout {{PIN}} 0 1f
{{IC}}

.control
{{POINTS}}
.endc
.end
