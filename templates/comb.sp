* heldreset-tables deck: {cell} (combinational) at {corner}
* Input sources are altered per run by the .control list; the values below only start the circuit.
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
X1 {ports} {cell}
{sources}
Cload y 0 1f
.control
{control}
.endc
.end
