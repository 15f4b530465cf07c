* heldreset-tables test deck: the kit's sky130_fd_sc_hd__dfrtp_1 (its CDL netlist, not an extracted one)
* at tt, 25 C, 1.8 V, with the sources of dff_rn.sp.  Runs alter the three sources and the load.
.lib "{models}" tt
.include "{netlist}"
.temp 25
Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
X1 clk d rb vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
Vclk clk 0 pwl(0 0 1 0)
Vd d 0 pwl(0 0 1 0)
Vrb rb 0 pwl(0 0 1 0)
Cload q 0 1f
.control
{control}
.endc
.end
