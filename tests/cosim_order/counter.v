// 4-bit counter for checking the bit order of d_cosim vectors

module counter (
    input  wire [1:0] din,
    output reg  [3:0] count
);

    // din = {clk, rst_n}
    always @(posedge din[1] or negedge din[0])
        if (!din[0])
            count <= 4'd0;
        else
            count <= count + 4'd1;

endmodule
