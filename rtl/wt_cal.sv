// Trim search for the delay line. A rising edge of start runs a 6-bit successive approximation
// from code 32, holding each trial code for 44 cycles of ref in the fast range or 14 in the slow
// range and clearing the bit under test when the synchronised early is high, then waits once more
// and raises done. The block runs on a gated copy of clk that stops after done until start or
// range moves.

module wt_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       range,
    input  logic       early,
    output logic [5:0] trim,
    output logic       cal_en,
    output logic       done
);

    // Cycles a trial code is held
    // The early that decides a bit comes from the tap17 edge launched four cycles before the
    // decision. The arbiter fires on rep just after the next ref edge, and three more edges carry
    // early through the two synchroniser stages into trim. 44 and 14 cycles therefore launch that
    // edge 200 ns after the code changed, when the bias has settled.
    localparam logic [5:0] WAIT_FAST = 6'd44;
    localparam logic [5:0] WAIT_SLOW = 6'd14;
    localparam logic [2:0] LAST_STEP = 3'd6;

    logic       gclk;
    logic       wake;
    logic [2:0] start_sync;
    logic [2:0] range_sync;
    logic [1:0] early_sync;
    logic [5:0] count;
    logic [2:0] step;

    logic       start_rise;
    logic       range_change;
    logic [5:0] wait_cycles;
    logic [5:0] test_bit;
    logic [5:0] next_bit;

    // Clock gate
    // start and range reach the enable unsynchronised, because the clock is stopped when they
    // move. The cell's latch is transparent while clk is low, so a change that arrives too late
    // in the low phase wakes the clock one cycle later.
    assign wake = cal_en
                | (start_sync != {3{start}})
                | (range_sync != {3{range}});

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(wake)
    );

    // Input synchronisers
    // start_sync resets high so that a start held high through reset is not taken as an edge.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b111;
            range_sync <= 3'b000;
            early_sync <= 2'b00;
        end else begin
            start_sync <= {start_sync[1:0], start};
            range_sync <= {range_sync[1:0], range};
            early_sync <= {early_sync[0], early};
        end
    end

    assign start_rise   = start_sync[1] & ~start_sync[2];
    assign range_change = range_sync[1] ^ range_sync[2];
    assign wait_cycles  = range_sync[1] ? WAIT_FAST : WAIT_SLOW;
    assign test_bit     = 6'b100000 >> step;
    assign next_bit     = test_bit >> 1;

    // Search
    // A range change wins over a start edge in the same cycle, so a search never begins on the
    // old reference.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= 6'd32;
            count  <= 6'd0;
            step   <= 3'd0;
            cal_en <= 1'b0;
            done   <= 1'b0;
        end else if (range_change) begin
            cal_en <= 1'b0;
            done   <= 1'b0;
        end else if (start_rise) begin
            trim   <= 6'd32;
            count  <= wait_cycles - 6'd1;
            step   <= 3'd0;
            cal_en <= 1'b1;
            done   <= 1'b0;
        end else if (cal_en) begin
            if (count != 6'd0) begin
                count <= count - 6'd1;
            end else if (step == LAST_STEP) begin
                cal_en <= 1'b0;
                done   <= 1'b1;
            end else begin
                trim  <= (early_sync[1] ? trim & ~test_bit : trim) | next_bit;
                count <= wait_cycles - 6'd1;
                step  <= step + 3'd1;
            end
        end
    end

endmodule
