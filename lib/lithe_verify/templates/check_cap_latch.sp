* LITHE verifier deck: pin capacitance by a constant current, in a latch
* library {{LIBRARY}}: cell {{CELL}}, input {{PIN}}; other inputs {{SIDE_NOTE}}
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* A current I = C * VDD / ramp (C the library's own figure, the ramp the full
* swing of the index's transition) charges the pin; the charge it took to
* swing the pin rail to rail, I * t, over VDD, is the pin's capacitance.
* The latch ({{LATCH}}) starts settled, every source at its level from t=0.
* {{START}}
.include "{{MODELS}}"
.include "{{NETLIST}}"
.option {{OPTIONS}}
.temp {{TEMP}}

{{RAILS}}
{{TIES}}
* the pin rests at its starting rail through 1 Tohm
Vhold hold 0 0
Rhold {{PIN}} hold 1e12
Idrive 0 {{PIN}} PWL(0 0 1 0)
Xcell {{CONNECTIONS}} {{SUBCKT}}
{{LOADS}}
{{IC}}

.control
{{POINTS}}
.endc
.end
