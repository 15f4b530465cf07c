// 4-bit up counter with an asynchronous active-low set: set_n low puts every bit at 1 (the count
// starts from all ones), for the sign-off checks (tests/test_signoff.py): Yosys maps it onto the
// written library (four dfstp_4), OpenSTA times set_n at the flops' SET_B pins.
module counter4_set (
    input  wire       clk,
    input  wire       set_n,
    output reg  [3:0] q
);
    always @(posedge clk or negedge set_n) begin
        if (!set_n)
            q <= 4'b1111;
        else
            q <= q + 4'd1;
    end
endmodule
