* LITHE verifier deck: pin capacitance by a constant current, in a latch
* library {{LIBRARY}}: cell {{CELL}}, input {{PIN}}; other inputs {{SIDE_NOTE}}
* {{TEMP}} C from the library's operating_conditions; netlist {{NETLIST}}
* A current I = C * VDD / ramp (C the library's own figure, the ramp the full
* swing of the index's transition) charges the pin; the charge it took to
* swing the pin rail to rail, I * t, over VDD, is the pin's capacitance.
* The latch ({{LATCH}}) gets its stored value from the circuit, not from .ic:
* where the pin's starting rail closes the latch, Vpre first holds the pin
* at the rail that opens it (the DC operating point is then unique), then
* takes it to the starting rail, and Spre lets go before the current starts.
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
* the preamble: Vpre drives the pin while ctl is high
Vpre pre 0 PWL(0 0 1 0)
Vctl ctl 0 PWL(0 0 1 0)
Spre {{PIN}} pre ctl 0 pre_switch
.model pre_switch sw vt=0.5 vh=0 ron=10 roff=1e12
Xcell {{CONNECTIONS}} {{SUBCKT}}
{{LOADS}}

.control
{{POINTS}}
.endc
.end
