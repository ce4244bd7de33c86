* LITHE pin capacitance deck
* cell {{CELL}}, input {{PIN}}: charge drawn through the pin while its input
* ramp lasts, over VDD, averaged over the kit's grid; other inputs at {{SIDE_NOTE}}
* netlist: {{NETLIST_MODE}}; condition {{COND}}
* {{EXTRAPOLATION}}
* {{NPOINTS}} grid point(s): index_1 input transition, index_2 output load ({{UNITS}})
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin, at its voltage_map level
{{SUPPLIES}}
* the other inputs, at a non-masking state of the pin
{{SIDE_INPUTS}}
* the pin: a linear ramp, set per point and edge by alter
{{STIMULUS}}
XDUT {{PORTS}} {{SUBCKT}}
{{LOADS}}
{{NODESET}}

* one transient per point and edge, ending 5 ps after the ramp (the charge
* is integrated over the ramp alone)
.control
{{POINTS}}
.endc
.end
