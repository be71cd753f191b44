// Trim logic reset test

`timescale 1ns / 1ps

module reset_case #(
    parameter int WAIT_SAMPLES  = 4,
    parameter int UNKNOWN_EDGES = 0,
    parameter int SEED          = 1
) (
    input logic clk
);

    localparam int DONE_EDGE   = WAIT_SAMPLES + 5;
    localparam int SHOWN       = 5;
    localparam int GRID_NS     = 25;

    logic       rst_n = 1'bx;
    logic       cmp_q = 1'bx;
    logic       cal;
    logic       th;
    logic [4:0] trim;
    logic       done;

    string      name;
    bit         armed = 1'b0;
    bit         floating = 1'b0;
    bit         settling = 1'b0;
    int         since_release = 0;
    int         seed = SEED;
    int         unknown = 0;
    int         errors = 0;
    int         shown = 0;

    ph_trim #(
        .WAIT_SAMPLES(WAIT_SAMPLES)
    ) dut (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp_q(cmp_q),
        .cal  (cal),
        .th   (th),
        .trim (trim),
        .done (done)
    );

    task automatic show(input string message);
        if (shown < SHOWN)
            $display("%s: %s", name, message);
        else if (shown == SHOWN)
            $display("%s: further messages suppressed", name);
        shown++;
    endtask

    // Count every unknown output, and check the reset values while rst_n is low
    task automatic check(input string when);
        int count = 0;
        if ($isunknown(cal)) count++;
        if ($isunknown(th)) count++;
        if ($isunknown(trim)) count++;
        if ($isunknown(done)) count++;
        if (count != 0) begin
            unknown += count;
            show($sformatf("unknown output %s at %.3f ns: cal=%b th=%b trim=%b done=%b",
                           when, $realtime, cal, th, trim, done));
        end else if (rst_n === 1'b0 && (cal !== 1'b1 || th !== 1'b1 || trim !== 5'd16 || done !== 1'b0)) begin
            errors++;
            show($sformatf("in reset %s at %.3f ns: cal=%b th=%b trim=%0d done=%b, expected 1 1 16 0",
                           when, $realtime, cal, th, trim, done));
        end
    endtask

    // Check after every edge, on a grid between edges and on every change
    always @(posedge clk) begin
        #1 if (armed) check("after an edge");
    end
    initial begin
        #12;
        forever begin
            if (armed) check("between edges");
            #(GRID_NS);
        end
    end

    // Look 1 ps after a change, since the outputs pass through mixed values
    // while the time step's nonblocking updates land one by one.
    always @(cal or th or trim or done) begin
        if (armed && !settling) begin
            settling = 1'b1;
            #0.001 settling = 1'b0;
            check("after a change");
        end
    end

    // Leave the comparator unknown or floating in reset and through the wait
    always @(posedge clk) begin
        if (rst_n === 1'b1)
            since_release++;
        #445;
        if (rst_n !== 1'b1 || since_release < WAIT_SAMPLES) begin
            floating = !floating;
            cmp_q = floating ? 1'bz : 1'bx;
        end else begin
            cmp_q = $random(seed);
        end
    end
    always @(negedge rst_n) begin
        since_release = 0;
        cmp_q = 1'bx;
    end

    task automatic run_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic release_reset(input string phase);
        @(negedge clk);
        #113 rst_n = 1'b1;
        $display("%s: %s, released at %.0f ns, %0d unknown outputs and %0d errors so far",
                 name, phase, $realtime, unknown, errors);
    endtask

    initial begin
        if (UNKNOWN_EDGES == 0)
            name = $sformatf("wait %0d, reset at power-up", WAIT_SAMPLES);
        else
            name = $sformatf("wait %0d, reset after %0d unknown edges", WAIT_SAMPLES, UNKNOWN_EDGES);

        // Power up with the state, reset and comparator unknown. rst_n falls from
        // X after time zero, because a reset that is low from the start gives no
        // edge, and Icarus then leaves the state unknown until the first clock edge.
        if (UNKNOWN_EDGES == 0) begin
            #3;
        end else begin
            repeat (UNKNOWN_EDGES) @(posedge clk);
            #170;
        end
        $display("%s: before reset at %.0f ns: cal=%b th=%b trim=%b done=%b", name, $realtime, cal, th, trim, done);
        rst_n = 1'b0;
        armed = 1'b1;
        repeat (2) @(posedge clk);
        release_reset("power-up reset");

        // Reset in the wait, held across an edge
        run_edges(WAIT_SAMPLES / 2);
        #119 rst_n = 1'b0;
        @(posedge clk);
        release_reset("reset in the wait");

        // Reset in the search, 1 ns before an edge
        run_edges(WAIT_SAMPLES + 2);
        #498 rst_n = 1'b0;
        @(posedge clk);
        release_reset("reset before an edge in the search");

        // Reset just after the comparator decides
        run_edges(WAIT_SAMPLES + 3);
        #445 rst_n = 1'b0;
        release_reset("reset after a strobe in the search");

        // Pulse reset for 2 ns in the search
        run_edges(WAIT_SAMPLES + 1);
        #249 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        $display("%s: reset pulse of 2 ns at %.0f ns, %0d unknown outputs and %0d errors so far",
                 name, $realtime - 2.0, unknown, errors);

        // Reset after done
        run_edges(WAIT_SAMPLES + 6);
        rst_n = 1'b0;
        release_reset("reset after done");

        // Run a last search through to done
        for (int edge_count = 1; edge_count <= DONE_EDGE + 4; edge_count++) begin
            run_edges(1);
            if (done !== (edge_count >= DONE_EDGE) || cal !== (edge_count < DONE_EDGE)
                    || th !== (edge_count < DONE_EDGE)) begin
                errors++;
                show($sformatf("edge %0d after the last reset: cal=%b th=%b done=%b, done expected at edge %0d",
                               edge_count, cal, th, done, DONE_EDGE));
            end
        end

        tb_reset.record(name, unknown, errors);
    end

endmodule


module tb_reset;

    localparam int CASES       = 3;
    localparam int MAX_SAMPLES = 600;

    logic clk = 1'bx;
    int   finished = 0;
    int   unknown = 0;
    int   failures = 0;
    int   samples = 0;

    // Start the clock from an unknown level, rising every 500 ns
    initial begin
        #5 clk = 1'b0;
        #495;
        forever begin
            clk = 1'b1;
            #250 clk = 1'b0;
            #250;
        end
    end

    // Stop a run that outlasts every case
    always @(posedge clk) begin
        samples++;
        if (samples > MAX_SAMPLES) begin
            $display("error: the reset test ran past %0d samples", MAX_SAMPLES);
            $fatal(1, "reset test did not finish");
        end
    end

    task automatic record(input string name, input int count, input int errors);
        finished++;
        unknown += count;
        if (errors != 0) begin
            failures++;
            $display("miss: %s: %0d errors in or after reset", name, errors);
        end
        $display("%s: done, %0d unknown outputs, %0d errors", name, count, errors);
    endtask

    reset_case #(.WAIT_SAMPLES(4), .UNKNOWN_EDGES(0), .SEED(11)) short_wait (.clk);
    reset_case #(.WAIT_SAMPLES(4), .UNKNOWN_EDGES(2), .SEED(12)) short_wait_late (.clk);
    reset_case #(.WAIT_SAMPLES(64), .UNKNOWN_EDGES(2), .SEED(13)) default_wait (.clk);

    initial begin
        $display("trim logic reset test: outputs checked after every edge, every 25 ns and on every change");
        while (finished < CASES)
            @(posedge clk);
        $display("%0d cases, %0d unknown outputs, %0d failing", CASES, unknown, failures);
        $display("x_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
