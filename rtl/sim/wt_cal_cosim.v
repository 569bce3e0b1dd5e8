// wt_cal with one input and one output vector, for ngspice d_cosim through vlnggen

module wt_cal_cosim (
    input  wire [4:0] din,
    output wire [7:0] dout
);

    // din  = {clk, rst_n, start, range, early}
    // dout = {trim[5:0], cal_en, done}
    wt_cal core (
        .clk   (din[4]),
        .rst_n (din[3]),
        .start (din[2]),
        .range (din[1]),
        .early (din[0]),
        .trim  (dout[7:2]),
        .cal_en(dout[1]),
        .done  (dout[0])
    );

endmodule
