* heldreset-tables playback deck (sign-off item e): ${cell} at ${corner}
* Independent of the characteriser: stimuli and measurements come from playback.py and ngspice's own
* meas command.  The sources and loads below only start the circuit; each run in the .control list
* alters them (every output has a load capacitor Cload_<node>).
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
Vpwr vpwr 0 ${vdd}
Vgnd vgnd 0 0
${sources}
X1 ${ports} ${cell}
${loads}
.control
set num_threads=1
${runs}
echo "@@PB done"
.endc
.end
