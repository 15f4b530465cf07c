// Timed path of "Cell characterisation data", section 7: FF1/Q -> INV1 -> NAND2 -> FF2/D,
// built of sky130_fd_sc_hd cells.  Both flops on one clock, RESET_B of both tied high, the other
// NAND2 input tied high.  Read by OpenSTA (tcl/timed_path.tcl); the ngspice deck
// templates/timed_path.sp has the same connections.
module timed_path (clk, d1, q2);
  input clk;
  input d1;
  output q2;
  wire Q1;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__dfrtp_1 FF1 (.CLK(clk), .D(d1), .RESET_B(1'b1), .Q(Q1));
  sky130_fd_sc_hd__inv_1 INV1 (.A(Q1), .Y(n1));
  sky130_fd_sc_hd__nand2_1 NAND2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__dfrtp_1 FF2 (.CLK(clk), .D(n2), .RESET_B(1'b1), .Q(q2));
endmodule
