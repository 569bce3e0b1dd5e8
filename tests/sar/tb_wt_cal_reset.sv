// Reset test for wt_cal: no output may be X or Z from the first reset onward

`timescale 1ps / 1ps

module tb_wt_cal_reset;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       range = 1'bx;
    logic       early = 1'bx;
    logic [5:0] trim;
    logic       cal_en;
    logic       done;

    wt_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .range (range),
        .early (early),
        .trim  (trim),
        .cal_en(cal_en),
        .done  (done)
    );

    // Reference clock
    // ref is undriven for the first 3 ns, as it would be before its source starts.
    int period_ps = 5000;

    initial begin
        #3000;
        forever begin
            clk = 1'b0;
            #(period_ps / 2);
            clk = 1'b1;
            #(period_ps - period_ps / 2);
        end
    end

    // Line and arbiter
    // early is unknown whenever the arbiter is idle and for six cycles after every code change,
    // while the bias moves. Otherwise it is the line's decision on the code of one cycle before.
    int cycle = 0;
    int code_cycle = 0;
    logic [5:0] last_code = 6'd32;

    function automatic logic too_fast(input logic [5:0] code);
        if (period_ps == 5000)
            return 7000 - 50 * code < period_ps;
        return 26000 - 200 * code < period_ps;
    endfunction

    always @(posedge clk) begin
        cycle++;
        #100;
        if (trim !== last_code) begin
            last_code = trim;
            code_cycle = cycle;
        end
        if (cal_en !== 1'b1 || cycle - code_cycle < 6)
            early <= #400 1'bx;
        else
            early <= #400 too_fast(trim);
    end

    // Monitor
    // Every output is checked every 50 ps and 1 ps after every change of an output, of ref or of
    // rst_n, from the first falling edge of rst_n.
    logic armed = 1'b0;
    int checks = 0;
    int unknown_outputs = 0;

    // The reduction is X when any bit is X or Z. Icarus 13 reads $isunknown of a concatenation
    // as true even when every bit is known, so it is not used here.
    task automatic check_outputs();
        checks++;
        if ((^{trim, cal_en, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("  unknown output at %0t ps: trim %b, cal_en %b, done %b", $time, trim,
                         cal_en, done);
        end
    endtask

    always @(negedge rst_n) armed = 1'b1;

    always begin
        #50;
        if (armed)
            check_outputs();
    end

    always @(trim, cal_en, done, clk, rst_n)
        if (armed)
            fork
                begin
                    #1;
                    check_outputs();
                end
            join_none

    // Sequence
    int sequence_errors = 0;

    task automatic require(input logic condition, input string message);
        if (condition !== 1'b1) begin
            sequence_errors++;
            $display("  sequence error at %0t ps: %s", $time, message);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic set_range(input logic fast);
        range = fast;
        period_ps = fast ? 5000 : 20000;
    endtask

    task automatic start_edge();
        start = 1'b0;
        cycles(6);
        start = 1'b1;
    endtask

    task automatic wait_done(input int limit, input string name);
        int n = 0;
        while (done !== 1'b1 && n < limit) begin
            cycles(1);
            n++;
        end
        require(done === 1'b1, {name, ": done did not rise"});
    endtask

    task automatic require_reset_state(input string name);
        require(trim === 6'd32 && cal_en === 1'b0 && done === 1'b0,
               {name, ": outputs not at their reset values"});
    endtask

    initial begin
        // Power-up with every input unknown, then reset in the middle of a clock phase
        #11300;
        rst_n = 1'b0;
        #1;
        require_reset_state("first reset");
        #8700;
        set_range(1'b1);
        start = 1'b0;
        #61300;
        rst_n = 1'b1;
        cycles(3);
        require_reset_state("after the first reset");

        // Fast search, then the clock stopped after done
        start_edge();
        cycles(3);
        require(cal_en === 1'b1, "fast search did not start");
        wait_done(400, "fast search");
        cycles(50);

        // Range change, then a slow search
        set_range(1'b0);
        start = 1'b0;
        cycles(10);
        start_edge();
        wait_done(150, "slow search");
        cycles(20);

        // Range change in the middle of a search, then start
        set_range(1'b1);
        start_edge();
        cycles(60);
        require(cal_en === 1'b1, "fast search did not run before the range change");
        set_range(1'b0);
        cycles(5);
        require(cal_en === 1'b0 && done === 1'b0, "range change did not stop the search");
        start_edge();
        wait_done(150, "slow search after the range change");

        // Reset in the middle of a search, with start unknown during reset and high after it
        set_range(1'b1);
        start_edge();
        cycles(100);
        require(cal_en === 1'b1, "fast search did not run before the second reset");
        #1700;
        rst_n = 1'b0;
        start = 1'bx;
        #1;
        require_reset_state("second reset");
        cycles(4);
        start = 1'b1;
        cycles(2);
        #2300;
        rst_n = 1'b1;
        cycles(300);
        require_reset_state("start held high through the second reset");
        start_edge();
        wait_done(400, "fast search after the second reset");
        cycles(20);

        // Reset while the clock is stopped after done
        #900;
        rst_n = 1'b0;
        #1;
        require_reset_state("reset after done");
        cycles(3);
        rst_n = 1'b1;
        cycles(20);
        require_reset_state("after the reset after done");
        start_edge();
        wait_done(400, "fast search after the reset after done");
        cycles(10);

        $display("sar_reset: %0d checks, %0d unknown, %0d sequence errors", checks, unknown_outputs,
                 sequence_errors);
        if (sequence_errors != 0)
            $fatal(1, "sar_reset: the sequence did not run as planned, so no figure is given");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
