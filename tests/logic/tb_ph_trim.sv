// Trim search test

`timescale 1ns / 1ps

module tb_ph_trim;

    parameter int WAIT_SAMPLES = 64;

    // Offsets and residues are held in tenths of an LSB so that the rounding
    // ties at half a code are exact.
    localparam int REACH_LOW  = -165;
    localparam int REACH_HIGH = 155;
    localparam int HALF_LSB   = 5;
    localparam int STROBE_NS  = 445;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_q = 1'bx;
    logic       cal;
    logic       th;
    logic [4:0] trim;
    logic       done;

    int    offset;
    int    passed = 0;
    int    failed = 0;
    int    errors;
    int    unknown_outputs = 0;
    time   last_edge = 0;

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

    // Run the sample clock, rising at the start of p1
    always begin
        #250 clk = 1'b1;
        #250 clk = 1'b0;
    end

    function automatic int held(input logic [4:0] code, input logic half);
        return offset - (int'(code) - 16) * 10 + (half ? HALF_LSB : 0);
    endfunction

    function automatic string lsb(input int tenths);
        int size = (tenths < 0) ? -tenths : tenths;
        return $sformatf("%s%0d.%0d", (tenths < 0) ? "-" : "+", size / 10, size % 10);
    endfunction

    // Strobe the comparator late in the hold phase
    always @(posedge clk) begin
        #(STROBE_NS) cmp_q = (held(trim, th) > 0);
    end

    // Flag a code change away from a clock edge
    always @(posedge clk) last_edge = $time;
    always @(trim) begin
        if (rst_n && $time != last_edge) begin
            $display("error: code changed to %0d at %0t ns, not on a clock edge", trim, $time);
            errors++;
        end
    end

    task automatic expect_outputs(input string when, input logic c, input logic t,
                                  input logic [4:0] code, input logic d);
        if ((^{cal, th, trim, done}) === 1'bx) begin
            $display("error: %s: unknown output cal=%b th=%b trim=%b done=%b",
                     when, cal, th, trim, done);
            errors++;
            unknown_outputs++;
        end else if (cal !== c || th !== t || trim !== code || done !== d) begin
            $display("error: %s: cal=%b th=%b trim=%0d done=%b, expected %b %b %0d %b",
                     when, cal, th, trim, done, c, t, code, d);
            errors++;
        end
    endtask

    // Assert reset between edges, release it one sample later
    task automatic apply_reset();
        @(negedge clk);
        #37 rst_n = 1'b0;
        #1 expect_outputs("in reset", 1'b1, 1'b1, 5'd16, 1'b0);
        @(negedge clk);
        #113 rst_n = 1'b1;
    endtask

    // Run one search and return the final code
    task automatic search(output logic [4:0] code);
        apply_reset();
        cmp_q = 1'bx;
        for (int edge_count = 1; edge_count <= WAIT_SAMPLES; edge_count++) begin
            @(posedge clk);
            #1 expect_outputs($sformatf("settling edge %0d", edge_count),
                              1'b1, 1'b1, 5'd16, 1'b0);
        end
        for (int bit_count = 1; bit_count <= 5; bit_count++) begin
            @(posedge clk);
            #1;
            if (done !== (bit_count == 5) || cal !== (bit_count != 5) || th !== (bit_count != 5)) begin
                $display("error: decision %0d: cal=%b th=%b done=%b", bit_count, cal, th, done);
                errors++;
            end
        end
        code = trim;
        repeat (3) begin
            @(posedge clk);
            #1 expect_outputs("after done", 1'b0, 1'b0, code, 1'b1);
        end
    endtask

    task automatic score(input string label);
        if (errors == 0) begin
            passed++;
        end else begin
            failed++;
            $display("fail: %s", label);
        end
    endtask

    initial begin
        logic [4:0] code;
        int         residue;
        int         worst;
        int         code_low;
        int         code_high;

        $display("trim search test, WAIT_SAMPLES = %0d", WAIT_SAMPLES);

        // Check power-up reset from unknown state
        errors = 0;
        #1 rst_n = 1'b0;
        #1 expect_outputs("power-up reset", 1'b1, 1'b1, 5'd16, 1'b0);
        if ((^{cal, th, trim, done}) !== 1'bx)
            $display("power-up reset: cal=%b th=%b trim=%0d done=%b, no X or Z", cal, th, trim, done);
        score("power-up reset");

        // Abort a search by reset in mid-search
        errors = 0;
        offset = 73;
        apply_reset();
        repeat (WAIT_SAMPLES + 2) @(posedge clk);
        #120 rst_n = 1'b0;
        #1 expect_outputs("reset in mid-search", 1'b1, 1'b1, 5'd16, 1'b0);
        $display("reset in mid-search: cal=%b th=%b trim=%0d done=%b", cal, th, trim, done);
        score("reset in mid-search");

        // Sweep the offset over the reach in steps of 0.1 LSB
        worst = 0;
        code_low = 31;
        code_high = 0;
        for (offset = REACH_LOW; offset <= REACH_HIGH; offset++) begin
            errors = 0;
            search(code);
            residue = offset - (int'(code) - 16) * 10;
            if (residue > HALF_LSB || residue < -HALF_LSB) begin
                $display("miss: offset %s LSB, code %0d, residue %s LSB",
                         lsb(offset), code, lsb(residue));
                errors++;
            end
            if (residue > worst) worst = residue;
            if (-residue > worst) worst = -residue;
            if (code < code_low) code_low = code;
            if (code > code_high) code_high = code;
            score($sformatf("offset %s LSB", lsb(offset)));
            if ((offset - REACH_LOW) % 10 == 9 || offset == REACH_HIGH) begin
                $display("offset %s to %s LSB: codes %0d to %0d, worst residue %0d.%0d LSB",
                         lsb(offset - (offset - REACH_LOW) % 10), lsb(offset),
                         code_low, code_high, worst / 10, worst % 10);
                worst = 0;
                code_low = 31;
                code_high = 0;
            end
        end

        // Check the code pins at the ends beyond the reach
        for (int i = 0; i < 4; i++) begin
            logic [4:0] expected;
            offset = (i == 0) ? -200 : (i == 1) ? -170 : (i == 2) ? 160 : 200;
            expected = (offset < 0) ? 5'd0 : 5'd31;
            errors = 0;
            search(code);
            $display("offset %s LSB, beyond the reach: code %0d", lsb(offset), code);
            if (code !== expected) begin
                $display("error: code %0d, expected %0d", code, expected);
                errors++;
            end
            score($sformatf("offset %s LSB", lsb(offset)));
        end

        $display("x_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "trim search test failed");
        $finish;
    end

endmodule
