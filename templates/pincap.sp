* heldreset-tables deck: input capacitance of {cell} pins at {corner}
* The measured pin is driven by a ramp; its source current integrated over the ramp gives the charge.
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
X1 {ports} {cell}
{sources}
.control
{control}
.endc
.end
