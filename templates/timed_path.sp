* heldreset-tables deck: timed path FF1/Q -> INV1 -> NAND2 -> FF2/D at {corner}
* (Cell characterisation data, section 7), built of the extracted netlists of the cells.
* Both flops on one ideal clock; RESET_B of both and NAND2/B tied to VPWR; a fixed wire load on
* each of the nets q1, n1, n2.  Rendered by heldreset_tables.timedpath; models are loaded once.
.lib "{models}" {section}
.include "{dff_netlist}"
.include "{inv_netlist}"
.include "{nand_netlist}"
.temp {temp}
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vclk clk 0 pwl({clk_pwl})
Vd1 d1 0 pwl({d1_pwl})
XFF1 {ff1_ports} {dff}
XINV1 {inv1_ports} {inv}
XNAND2 {nand2_ports} {nand}
XFF2 {ff2_ports} {dff}
Cwq1 q1 0 {wire_load}
Cwn1 n1 0 {wire_load}
Cwn2 n2 0 {wire_load}
.control
set num_threads=1
tran {tstep} {tstop} 0 {tmax}
write {raw} {save}
.endc
.end
