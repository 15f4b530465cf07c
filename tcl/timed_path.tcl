# OpenSTA script for the timed path FF1/Q -> INV1 -> NAND2 -> FF2/D (Cell characterisation data,
# section 7) on a written Liberty.  heldreset_tables.timedpath writes a small driver that sets the
# variables below and then sources this file:
#   hrt_liberty            Liberty file to read
#   hrt_verilog            structural netlist (tests/cases/timed_path.v)
#   hrt_top                its top module
#   hrt_period             clock period, ns
#   hrt_clock_transition   clock slew (20-80 %), ns
#   hrt_wire_load          wire capacitance put on each net in hrt_nets, pF
#   hrt_nets               the nets of the path that carry the wire load
#   hrt_endpoint           the data pin the path ends on (FF2/D)
# Command units are set to ns and pF, so the numbers above and the reported numbers are in ns and pF
# whatever units the Liberty file uses.  `set_load` on a net object sets the net's wire capacitance in
# OpenSTA 3.1 (its `-wire_load` option is refused for nets with a warning).  No wire-load model is
# set; timedpath.py checks that each reported load equals the Liberty pin capacitances plus the wire
# load, so anything a wire-load model added would show.
# -unconstrained: a library without a setup arc on the flop's D pin gives FF2/D no timing check, and
# report_checks alone would print "No paths found."; with it OpenSTA prints the same data path marked
# "(Path is unconstrained)".  With a setup arc the constrained report is printed as before.
# Everything printed is parsed by timedpath.parse_sta_log: marker lines HRT-..., the two reports,
# nothing else.  An error ends the run with exit code 2.

if {[catch {
    read_liberty $hrt_liberty
    read_verilog $hrt_verilog
    link_design $hrt_top
    set_cmd_units -time ns -capacitance pF
    create_clock -name clk -period $hrt_period [get_ports clk]
    set_clock_transition $hrt_clock_transition [get_clocks clk]
    set_load $hrt_wire_load [get_nets $hrt_nets]
    foreach edge {rise fall} {
        puts "HRT-BEGIN $edge"
        report_checks -path_delay max -${edge}_to [get_pins $hrt_endpoint] \
            -format full -fields {slew cap input_pins} -digits 6 -group_path_count 1 -unconstrained
        puts "HRT-END $edge"
    }
} msg]} {
    puts "HRT-ERROR $msg"
    exit 2
}
puts "HRT-DONE"
