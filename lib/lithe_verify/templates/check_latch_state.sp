* LITHE verifier deck: a latch's stored levels on its feedback loop
* library {{LIBRARY}}: cell {{CELL}}, latch {{LATCH}}; loop nodes {{NODES}}
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* The latch transparent (its operating point is then unique), the data
* giving 0, then 1: the loop nodes' levels are those the closed latch holds
* for that value, what the verifier's latch decks set by .ic.
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

{{RAILS}}
{{TIES}}
Xcell {{CONNECTIONS}} {{SUBCKT}}

.control
{{LETS}}
.endc
.end
