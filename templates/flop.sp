* heldreset-tables deck: {cell} (flip-flop, {roles}) at {corner}
* Every input has a PWL source v<pin> and every output a load c<pin>, altered per run by the .control
* list; the values below only start the circuit.
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
X1 {ports} {cell}
{sources}
{loads}
.control
{control}
.endc
.end
