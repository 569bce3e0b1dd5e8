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
    // The line delay falls with the code, either linearly or as the model's table gives it. An
    // edge is launched at every ref edge while cal_en is high, and the arbiter compares it one
    // period later with the code that was on trim at its launch. The bias settles 200 ns after a
    // code change or the start of a search, and an edge launched before that gives an unknown
    // early, which turns trim unknown if a decision takes it. Otherwise the arbiter holds its last
    // decision. The arbiter's offset is taken off the table's delay, so early is high when the
    // delay less the period is below the offset.
    int line_base_ps = 7000;
    int line_slope_ps = 50;
    int settle_cycles = 40;
    logic use_table = 1'b0;
    real table_delay_ps[0:63];
    real table_offset_ps = 0.0;

    function automatic real line_delay(input logic [5:0] code);
        if (use_table)
            return table_delay_ps[code] - table_offset_ps;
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
        use_table = 1'b0;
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

    // Line model table
    // One data line for each corner and range, '#' lines are comments:
    //   <corner> <range> <period_ps> <offset_ps> <d0> ... <d63>
    // d_c is the total delay tap0 to tap16 at code c. A missing file, a malformed line and a
    // corner and range with no good line each count as one failure.
    string line_model_path = "tests/sar/line_model.txt";
    string tokens[$];
    int table_failures = 0;
    logic table_given[0:2][0:1];
    real table_offset[0:2][0:1];
    real table_delays[0:2][0:1][0:63];

    function automatic string corner_name(input int index);
        return index == 0 ? "tt" : index == 1 ? "ss_cold" : "ff_hot";
    endfunction

    function automatic string range_name(input int index);
        return index == 0 ? "fast" : "slow";
    endfunction

    task automatic split(input string text);
        string word = "";
        byte character;

        tokens.delete();
        for (int i = 0; i < text.len(); i++) begin
            character = text[i];
            if (character == " " || character == "\t" || character == "\n"
                    || character == "\r") begin
                if (word.len() > 0)
                    tokens.push_back(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0)
            tokens.push_back(word);
    endtask

    // Decimal real: sign, digits with at most one point, then an optional exponent
    function automatic logic is_number(input string word);
        int i = 0;
        int digits = 0;
        int exponent_digits = 0;

        if (i < word.len() && (word[i] == "+" || word[i] == "-"))
            i++;
        while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-"))
                i++;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return i == word.len();
    endfunction

    task automatic table_error(input int line_number, input string message);
        table_failures++;
        $display("  error in %s line %0d: %s", line_model_path, line_number, message);
    endtask

    task automatic read_line_model();
        int file;
        int line_number = 0;
        string text;
        string first;
        int corner;
        int range_index;
        real value;
        real delays[0:63];
        real offset;
        logic good;

        for (int c = 0; c < 3; c++)
            for (int r = 0; r < 2; r++)
                table_given[c][r] = 1'b0;

        file = $fopen(line_model_path, "r");
        if (file == 0) begin
            table_failures++;
            $display("  error: line model table %s cannot be read", line_model_path);
            return;
        end

        while ($fgets(text, file)) begin
            line_number++;
            split(text);
            if (tokens.size() == 0)
                continue;
            first = tokens[0];
            if (first[0] == "#")
                continue;

            if (tokens.size() != 68) begin
                table_error(line_number, $sformatf("%0d fields, expected 68", tokens.size()));
                continue;
            end

            corner = -1;
            for (int c = 0; c < 3; c++)
                if (tokens[0] == corner_name(c))
                    corner = c;
            range_index = -1;
            for (int r = 0; r < 2; r++)
                if (tokens[1] == range_name(r))
                    range_index = r;
            if (corner < 0 || range_index < 0) begin
                table_error(line_number, {"unknown corner or range ", tokens[0], " ", tokens[1]});
                continue;
            end

            good = 1'b1;
            for (int i = 2; i < 68; i++)
                if (!is_number(tokens[i]))
                    good = 1'b0;
            if (!good) begin
                table_error(line_number, "a field is not a decimal number");
                continue;
            end

            value = tokens[2].atoreal();
            if (value < (range_index == 0 ? 4999.5 : 19999.5)
                    || value > (range_index == 0 ? 5000.5 : 20000.5)) begin
                table_error(line_number, $sformatf("period %.1f ps does not match the %s range",
                                                   value, range_name(range_index)));
                continue;
            end
            offset = tokens[3].atoreal();
            for (int code = 0; code < 64; code++) begin
                delays[code] = tokens[code + 4].atoreal();
                if (delays[code] <= 0.0)
                    good = 1'b0;
            end
            if (!good) begin
                table_error(line_number, "a delay is not positive");
                continue;
            end
            if (table_given[corner][range_index]) begin
                table_error(line_number, {"second line for ", tokens[0], " ", tokens[1]});
                continue;
            end

            table_given[corner][range_index] = 1'b1;
            table_offset[corner][range_index] = offset;
            for (int code = 0; code < 64; code++)
                table_delays[corner][range_index][code] = delays[code];
        end
        $fclose(file);
    endtask

    // A search on the model's line of one corner and range, which must end within one code of
    // the code whose delay lies nearest the period.
    task automatic model_case(input int corner, input int range_index);
        string name;
        int best = 0;
        real error_ps;
        real best_error_ps = 1.0e12;
        logic [5:0] final_code;

        name = {"model line, ", corner_name(corner), ", ", range_name(range_index), " range"};
        if (!table_given[corner][range_index]) begin
            cases_failed++;
            $display("FAIL %s (no good line in the table)", name);
            return;
        end

        set_range(range_index == 0);
        cycles(10);
        use_table = 1'b1;
        table_offset_ps = table_offset[corner][range_index];
        for (int code = 0; code < 64; code++) begin
            table_delay_ps[code] = table_delays[corner][range_index][code];
            error_ps = table_delay_ps[code] - period_ps;
            if (error_ps < 0.0)
                error_ps = -error_ps;
            if (error_ps < best_error_ps) begin
                best_error_ps = error_ps;
                best = code;
            end
        end

        final_code = expected_code(6);
        search(range_index == 0 ? 44 : 14, final_code);
        check(trim >= best - 1 && trim <= best + 1,
              $sformatf("ended at code %0d, best code %0d", trim, best));
        end_case($sformatf("%s, ended at code %0d, best code %0d", name, trim, best));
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

        // Searches on the model's line
        if ($value$plusargs("line_model=%s", line_model_path))
            $display("line model table %s", line_model_path);
        read_line_model();
        for (int c = 0; c < 3; c++)
            for (int r = 0; r < 2; r++)
                model_case(c, r);
        if (table_failures != 0) begin
            cases_failed += table_failures;
            $display("FAIL line model table (%0d errors)", table_failures);
        end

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
