* heldreset-tables deck: {cell} (clocked, active-low clear) at {corner}
* Sources are altered per run by the .control list; the values below only start the circuit.
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
X1 clk d rb vgnd vgnd vpwr vpwr q {cell}
Vclk clk 0 pwl(0 0 1 0)
Vd d 0 pwl(0 0 1 0)
Vrb rb 0 pwl(0 0 1 0)
Cload q 0 1f
.control
{control}
.endc
.end
