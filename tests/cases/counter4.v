// 4-bit up counter with an asynchronous active-low reset, for the sign-off checks
// (tests/test_signoff.py): Yosys maps it onto the written library, OpenSTA times it.
module counter4 (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] q
);
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 4'd0;
        else
            q <= q + 4'd1;
    end
endmodule
