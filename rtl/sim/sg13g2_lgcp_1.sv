// Simulation model of the kit clock gate, for Icarus and Verilator

module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
