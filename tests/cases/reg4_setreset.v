// 4-bit register with an asynchronous active-low reset (rst_n) and an asynchronous active-low set
// (set_n), for the sign-off checks (tests/test_signoff.py): Yosys maps it onto the written library
// (four dfbbp_1), OpenSTA times rst_n at RESET_B and set_n at SET_B.  The reset wins when both are low.
module reg4_setreset (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       set_n,
    input  wire [3:0] d,
    output reg  [3:0] q
);
    always @(posedge clk or negedge rst_n or negedge set_n) begin
        if (!rst_n)
            q <= 4'd0;
        else if (!set_n)
            q <= 4'b1111;
        else
            q <= d;
    end
endmodule
