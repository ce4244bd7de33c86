* LITHE monitor: path {{PATH}}, module {{MODULE}} of {{VERILOG}}
* {{TEMP}} C ({{COND}}); from {{INPUT}} to {{END}}, every instance of the
* module at transistor level on its cell's netlist, constants as ties,
* each net's wiring capacitance and the ports' loads as capacitors
* the input rises at {{T_RISE}} and falls at {{T_FALL}} with the stated
* input transition ({{SLEW}} between the slew trip points)
.include "{{MODELS}}"
{{INCLUDES}}
.option {{OPTIONS}}
.temp {{TEMP}}

* supplies, one per pg_pin name, at the library's voltage_map level
{{RAILS}}
* constants of the design
Vtie_hi tie_hi 0 {{VDD}}
Vtie_lo tie_lo 0 0
* the input port
Vin {{INPUT}} 0 PWL(0 0 {{T_RISE}} 0 {{T_RISE_END}} {{VDD}} {{T_FALL}} {{VDD}} {{T_FALL_END}} 0)
{{INSTANCES}}
* wiring capacitance of each net, loads on the ports
{{CAPS}}

.control
tran {{TSTEP}} {{TSTOP}} 0 {{TSTEP}}
{{MEASURES}}
.endc
.end
