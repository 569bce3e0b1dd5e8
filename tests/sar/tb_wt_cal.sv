// Self-checking testbench for wt_cal around a behavioural delay line

`timescale 1ps / 1ps

module tb_wt_cal;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       range = 1'b1;
    logic       early = 1'b0;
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
    int period_ps = 5000;

    always begin
        #(period_ps / 2) clk = 1'b1;
        #(period_ps - period_ps / 2) clk = 1'b0;
    end

    // Line model
    // The line delay falls linearly with the code. An edge is launched at every ref edge while
    // cal_en is high, and the arbiter compares it one period later with the code that was on trim
    // at its launch. The bias settles 200 ns after a code change or the start of a search, and an
    // edge launched before that gives an unknown early, which turns trim unknown if a decision
    // takes it. Otherwise the arbiter holds its last decision.
    int line_base_ps = 7000;
    int line_slope_ps = 50;
    int settle_cycles = 40;

    function automatic int line_delay(input logic [5:0] code);
        return line_base_ps - line_slope_ps * code;
    endfunction

    int cycle = 0;
    int gated_edges = 0;
    logic [5:0] applied_code = 6'd32;
    int applied_cycle = 0;
    logic cal_en_before = 1'b0;
    logic launched = 1'b0;
    logic [5:0] launch_code;
    int launch_age;
    logic [5:0] early_code = 6'd0;
    int early_age = -1;

    // early as sampled at the last eight ref edges, with the code and settling age of its edge
    logic [5:0] sampled_code[0:7];
    int sampled_age[0:7];

    always @(posedge clk) begin
        cycle++;
        sampled_code[cycle % 8] = early_code;
        sampled_age[cycle % 8] = early_age;
    end

    always @(posedge dut.gclk) gated_edges++;

    always @(posedge clk) begin
        #1;
        if (trim !== applied_code || (cal_en === 1'b1 && cal_en_before !== 1'b1)) begin
            applied_code = trim;
            applied_cycle = cycle;
        end
        cal_en_before = cal_en;

        if (launched && cal_en === 1'b1) begin
            early <= #99 launch_age >= settle_cycles ? line_delay(launch_code) < period_ps : 1'bx;
            early_code <= #99 launch_code;
            early_age <= #99 launch_age;
        end
        launched = cal_en === 1'b1;
        launch_code = trim;
        launch_age = cycle - applied_cycle;
    end

    // Checks
    int cases_passed = 0;
    int cases_failed = 0;
    int case_errors = 0;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            case_errors++;
            $display("  error at cycle %0d: %s", cycle, message);
        end
    endtask

    task automatic end_case(input string name);
        if (case_errors == 0) begin
            cases_passed++;
            $display("PASS %s", name);
        end else begin
            cases_failed++;
            $display("FAIL %s (%0d errors)", name, case_errors);
        end
        case_errors = 0;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic set_range(input logic fast);
        range = fast;
        period_ps = fast ? 5000 : 20000;
        settle_cycles = 200000 / period_ps;
    endtask

    task automatic set_line(input int base_ps, input int slope_ps);
        line_base_ps = base_ps;
        line_slope_ps = slope_ps;
    endtask

    function automatic logic [5:0] expected_code(input int k);
        logic [5:0] code = 6'd32;
        for (int i = 0; i < k && i < 6; i++) begin
            if (line_delay(code) < period_ps)
                code[5 - i] = 1'b0;
            if (i < 5)
                code[4 - i] = 1'b1;
        end
        return code;
    endfunction

    task automatic start_edge();
        start = 1'b0;
        cycles(5);
        start = 1'b1;
    endtask

    // One search from a start edge, with every change of trim, cal_en and done checked against
    // the cycle it must happen on. The early that decides at cycle c passed two synchroniser
    // stages, so it was sampled at cycle c - 2, and its edge must have been launched with the
    // trial code at least 200 ns after that code was applied.
    task automatic search(input int wait_cycles, input logic [5:0] final_code);
        int first;
        int timeout;
        int elapsed;
        logic [5:0] last_trim;
        logic [5:0] trial;

        start_edge();
        timeout = 0;
        while (cal_en !== 1'b1 && timeout < 10) begin
            cycles(1);
            timeout++;
        end
        check(cal_en === 1'b1, "cal_en did not rise within 10 cycles of start");
        check(done === 1'b0, "done high while searching");
        check(trim === 6'd32, "search did not start at code 32");
        first = cycle;
        last_trim = trim;
        trial = trim;

        while (done !== 1'b1 && cycle - first <= 8 * wait_cycles) begin
            cycles(1);
            elapsed = cycle - first;
            if (trim !== last_trim) begin
                check(elapsed % wait_cycles == 0,
                      $sformatf("trim moved %0d cycles into the search", elapsed));
                last_trim = trim;
            end
            if (elapsed % wait_cycles == 0 && elapsed > 0 && elapsed < 7 * wait_cycles) begin
                check(sampled_code[(cycle - 2) % 8] === trial,
                      $sformatf("decision on code %0d took early from an edge of code %0d",
                                trial, sampled_code[(cycle - 2) % 8]));
                check(sampled_age[(cycle - 2) % 8] >= settle_cycles,
                      $sformatf("decision on code %0d from an edge launched %0d cycles after it",
                                trial, sampled_age[(cycle - 2) % 8]));
                trial = trim;
            end
            if (elapsed % wait_cycles == 0 && elapsed < 7 * wait_cycles)
                check(trim === expected_code(elapsed / wait_cycles),
                      $sformatf("trim %0d after %0d waits, expected %0d", trim,
                                elapsed / wait_cycles, expected_code(elapsed / wait_cycles)));
            if (done !== 1'b1)
                check(cal_en === 1'b1, "cal_en fell before done");
        end

        check(done === 1'b1, "done did not rise");
        check(cycle - first == 7 * wait_cycles,
              $sformatf("search took %0d cycles, expected %0d", cycle - first, 7 * wait_cycles));
        check(cal_en === 1'b0, "cal_en high with done");
        check(trim === final_code, $sformatf("final code %0d, expected %0d", trim, final_code));
    endtask

    // Trim, done and the stopped clock must hold with start left high.
    task automatic hold_after_done(input int n, input logic [5:0] final_code);
        int edges;

        cycles(5);
        edges = gated_edges;
        for (int i = 0; i < n; i++) begin
            cycles(1);
            check(done === 1'b1 && cal_en === 1'b0 && trim === final_code,
                  "outputs moved after done");
        end
        check(gated_edges == edges,
              $sformatf("gated clock ran %0d edges after done", gated_edges - edges));
    endtask

    initial begin
        // Reset, in both ranges
        #1000;
        for (int fast = 0; fast < 2; fast++) begin
            set_range(fast[0]);
            start = 1'b0;
            rst_n = 1'b0;
            #1;
            check(trim === 6'd32 && cal_en === 1'b0 && done === 1'b0, "outputs unknown in reset");
            start = 1'b1;
            cycles(4);
            rst_n = 1'b1;
            for (int i = 0; i < 300; i++) begin
                cycles(1);
                check(cal_en === 1'b0 && done === 1'b0,
                      "search started from start held through reset");
            end
        end
        end_case("reset, start held high through reset");

        // Fast range
        set_range(1'b1);
        set_line(7000, 50);
        search(44, 6'd40);
        hold_after_done(400, 6'd40);
        end_case("fast range, lock at code 40, start held across done");

        set_line(4000, 10);
        search(44, 6'd0);
        end_case("fast range, line too fast at every code");

        set_line(9000, 10);
        search(44, 6'd63);
        end_case("fast range, line too slow at every code");

        // Slow range
        set_range(1'b0);
        cycles(10);
        check(done === 1'b0 && cal_en === 1'b0, "range change did not clear done");
        set_line(26000, 200);
        search(14, 6'd30);
        hold_after_done(100, 6'd30);
        end_case("slow range, lock at code 30, start held across done");

        set_line(15000, 100);
        search(14, 6'd0);
        end_case("slow range, line too fast at every code");

        set_line(30000, 100);
        search(14, 6'd63);
        end_case("slow range, line too slow at every code");

        // Range change with start held high after done
        set_range(1'b1);
        set_line(7000, 50);
        cycles(4);
        check(done === 1'b0 && cal_en === 1'b0, "range change did not clear done within 4 cycles");
        for (int i = 0; i < 300; i++) begin
            cycles(1);
            check(cal_en === 1'b0 && done === 1'b0, "search ran without a start edge");
        end
        search(44, 6'd40);
        end_case("range change after done with start held high");

        // Range change in the middle of a search
        start_edge();
        cycles(100);
        check(cal_en === 1'b1, "no search running");
        set_range(1'b0);
        cycles(4);
        check(done === 1'b0 && cal_en === 1'b0, "range change did not stop the search");
        for (int i = 0; i < 200; i++) begin
            cycles(1);
            check(cal_en === 1'b0 && done === 1'b0, "search ran without a start edge");
        end
        set_line(26000, 200);
        search(14, 6'd30);
        end_case("range change in the middle of a search");

        $display("wt_cal: %0d passed, %0d failed", cases_passed, cases_failed);
        $display("failures = %0d", cases_failed);
        if (cases_failed == 0) begin
            $display("test-sar PASS");
            $finish;
        end
        $display("test-sar FAIL");
        $fatal(1, "wt_cal testbench failed");
    end

endmodule
