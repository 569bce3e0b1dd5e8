// Activity of the routed wt_cal for its power, in a fast-range search or idle after done

`timescale 1ps / 1ps

module wt_cal_workload;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       range = 1'b1;
    logic       early = 1'b0;
    logic [5:0] trim;
    logic       cal_en;
    logic       done;
    string      window;
    string      vcd_file;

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

    always #2500 clk = ~clk;

    // Line that locks near code 40, decided one cycle after each edge
    always @(posedge clk)
        early <= #400 cal_en && 7000 - 50 * trim < 5000;

    initial begin
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", vcd_file))
            $fatal(1, "workload: +window=search|idle and +vcd=FILE are needed");
        $dumpfile(vcd_file);

        #52000;
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        start = 1'b1;

        if (window == "search") begin
            @(posedge cal_en);
            $dumpvars(0, dut);
            @(posedge done);
            #2000;
        end else if (window == "idle") begin
            @(posedge done);
            #100000;
            $dumpvars(0, dut);
            #2000000;
        end else begin
            $fatal(1, "workload: unknown window %s", window);
        end
        $display("workload %s ends at %0t ps, trim %0d, done %b", window, $time, trim, done);
        $finish;
    end

endmodule
