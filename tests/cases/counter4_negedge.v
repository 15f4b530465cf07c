// 4-bit up counter clocked on the falling edge of clk_n, with an asynchronous active-low reset, for the
// sign-off checks (tests/test_signoff.py): Yosys maps it onto the written library (four dfrtn_1),
// OpenSTA times its reset against the falling clock edge.
module counter4_negedge (
    input  wire       clk_n,
    input  wire       rst_n,
    output reg  [3:0] q
);
    always @(negedge clk_n or negedge rst_n) begin
        if (!rst_n)
            q <= 4'd0;
        else
            q <= q + 4'd1;
    end
endmodule
