// Trim search on the slice model

`timescale 1ns / 1ps

module search_case #(
    parameter int  GROUP          = 0,
    parameter int  WAIT_SAMPLES   = 4,
    parameter real STEP_V         = 1.02e-3,
    parameter real SLICE_OFFSET_V = 0.0,
    parameter real CMP_OFFSET_V   = 0.0,
    parameter real NOISE_V        = 0.0,
    parameter int  SEED           = 1,
    parameter int  STUCK          = -1,
    parameter int  RESET_EDGE     = 0,
    parameter int  PINNED_CODE    = -1
) (
    input logic clk,
    input logic p1,
    input logic p2,
    input logic strobe_clock,
    input logic start
);

    localparam int DONE_EDGE    = WAIT_SAMPLES + 5;
    localparam int HOLD_SAMPLES = 3;
    localparam int LAST_EDGE    = DONE_EDGE + HOLD_SAMPLES;

    // Residues are judged against half an LSB plus four sigma of the decision
    // noise. The extra nanovolt absorbs rounding at the exact half-LSB ties.
    localparam real NOISE_SIGMAS = 4.0;
    localparam real LIMIT_V      = STEP_V / 2.0 + NOISE_SIGMAS * NOISE_V + 1.0e-9;

    logic       rst_n;
    logic       cmp_q;
    logic       model_q;
    logic       cal;
    logic       th;
    logic [4:0] trim;
    logic       done;

    logic       slice_p1;
    logic       slice_p2;
    logic       strobe;
    real        vinp = 0.6;
    real        vinn = 0.6;
    real        voutp;
    real        voutn;

    string      name;
    string      reason = "";
    int         errors = 0;
    time        last_edge = 0;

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

    ph_slice_model #(
        .OFFSET_V     (SLICE_OFFSET_V),
        .TRIM_STEP_V  (STEP_V),
        .HALF_STEP_V  (STEP_V / 2.0),
        .GAIN         (1.0),
        .TAU_NS       (20.0),
        .SLEW_V_PER_NS(0.02),
        .OCM_V        (0.6)
    ) slice (
        .p1   (slice_p1),
        .p2   (slice_p2),
        .cal  (cal),
        .trim (trim),
        .th   (th),
        .vinp (vinp),
        .vinn (vinn),
        .voutp(voutp),
        .voutn(voutn)
    );

    ph_cmp_model #(
        .OFFSET_V(CMP_OFFSET_V),
        .NOISE_V (NOISE_V),
        .SEED    (SEED)
    ) comparator (
        .strobe(strobe),
        .inp   (voutp),
        .inn   (voutn),
        .q     (model_q)
    );

    // Clock the model only while this case runs, to keep the event count down
    assign slice_p1 = p1 & start;
    assign slice_p2 = p2 & start;
    assign strobe   = strobe_clock & start & cal;
    assign cmp_q    = (STUCK < 0) ? model_q : STUCK[0];

    function automatic string signed_value(input real value, input int places);
        string text;
        if (places == 1)
            text = $sformatf("%.1f", (value < 0.0) ? -value : value);
        else
            text = $sformatf("%.2f", (value < 0.0) ? -value : value);
        if (value < 0.0)
            return {"-", text};
        return {"+", text};
    endfunction

    function automatic string describe();
        string text = $sformatf("slice %s mV (%s LSB of %.2f mV)", signed_value(SLICE_OFFSET_V * 1.0e3, 2),
                                signed_value(SLICE_OFFSET_V / STEP_V, 1), STEP_V * 1.0e3);
        if (CMP_OFFSET_V != 0.0)
            text = {text, ", comparator ", signed_value(CMP_OFFSET_V * 1.0e3, 2), " mV"};
        if (NOISE_V != 0.0)
            text = {text, $sformatf(", noise %.2f mV seed %0d", NOISE_V * 1.0e3, SEED)};
        if (STUCK == 1)
            text = {text, ", comparator stuck high"};
        if (STUCK == 0)
            text = {text, ", comparator stuck low"};
        if (RESET_EDGE > 0)
            text = {text, $sformatf(", reset after edge %0d", RESET_EDGE)};
        if (WAIT_SAMPLES != 4)
            text = {text, $sformatf(", wait %0d", WAIT_SAMPLES)};
        return text;
    endfunction

    task automatic fault(input string message);
        if (errors == 0)
            reason = message;
        errors++;
    endtask

    task automatic expect_reset(input string when);
        if (cal !== 1'b1 || th !== 1'b1 || trim !== 5'd16 || done !== 1'b0)
            fault($sformatf("%s: cal=%b th=%b trim=%b done=%b, expected reset values",
                            when, cal, th, trim, done));
    endtask

    // Flag any output change away from a clock edge, reset aside
    always @(posedge clk) last_edge = $time;
    always @(cal or th or trim or done) begin
        if (rst_n === 1'b1 && $time != last_edge)
            fault($sformatf("output changed at %.0f ns, between clock edges", $realtime));
    end

    initial begin
        logic [4:0] code;
        logic       restarted;
        real        held;
        real        residue;
        bit         checked;

        name = describe();
        restarted = 1'b0;
        #1 rst_n = 1'b0;

        // Release reset between edges once the group starts
        wait (start);
        expect_reset("in reset");
        #112 rst_n = 1'b1;

        code = 'x;
        held = 0.0;
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            @(posedge clk);
            #1;

            // Check done, cal and th against the edge count
            if (done !== (edge_count >= DONE_EDGE) || cal !== (edge_count < DONE_EDGE)
                    || th !== (edge_count < DONE_EDGE))
                fault($sformatf("edge %0d: cal=%b th=%b done=%b, expected %b %b %b with done at edge %0d",
                                edge_count, cal, th, done, edge_count < DONE_EDGE, edge_count < DONE_EDGE,
                                edge_count >= DONE_EDGE, DONE_EDGE));

            // Check the code at mid-code through the wait and held after done
            if (edge_count <= WAIT_SAMPLES && trim !== 5'd16)
                fault($sformatf("edge %0d: code %0d during the wait", edge_count, trim));
            if (edge_count == DONE_EDGE)
                code = trim;
            if (edge_count > DONE_EDGE && trim !== code)
                fault($sformatf("edge %0d: code moved from %0d to %0d after done", edge_count, code, trim));

            // Read the held output at the final code with th low
            if (edge_count == DONE_EDGE + 1) begin
                #439 held = voutp - voutn;
            end

            // Restart the search by a reset between edges
            if (edge_count == RESET_EDGE && !restarted) begin
                restarted = 1'b1;
                #119 rst_n = 1'b0;
                #1 expect_reset("after reset in the search");
                @(negedge clk);
                #113 rst_n = 1'b1;
                edge_count = 0;
            end
        end

        // Judge the final code
        residue = held + CMP_OFFSET_V;
        checked = 1'b0;
        if ($isunknown(code)) begin
            fault("no known final code");
        end else if (STUCK >= 0) begin
            if (code !== (STUCK == 1 ? 5'd31 : 5'd0))
                fault($sformatf("code %0d, expected %0d", code, (STUCK == 1) ? 31 : 0));
        end else begin
            checked = 1'b1;
            if (PINNED_CODE >= 0 && code !== 5'(PINNED_CODE))
                fault($sformatf("code %0d, expected pinned at %0d", code, PINNED_CODE));
            if ((residue > LIMIT_V && code != 5'd31) || (residue < -LIMIT_V && code != 5'd0))
                fault($sformatf("code %0d, residue %s LSB beyond %.2f LSB", code,
                                signed_value(residue / STEP_V, 2), LIMIT_V / STEP_V));
        end

        tb_search.record(GROUP, name, code, residue / STEP_V, LIMIT_V / STEP_V, checked, errors, reason);
    end

endmodule


module tb_search;

    localparam real STEP_TT      = 1.02e-3;
    localparam real STEP_SS_COLD = 0.95e-3;
    localparam real STEP_FF_HOT  = 1.13e-3;
    localparam int  GROUPS       = 9;
    localparam int  MAX_SAMPLES  = 400;

    string group_name[GROUPS] = '{
        "sweep at tt",
        "sweep at ss_cold",
        "sweep at ff_hot",
        "beyond the reach",
        "comparator offset",
        "decision noise",
        "restart by reset",
        "stuck comparator",
        "default wait"
    };
    int group_size[GROUPS] = '{321, 321, 321, 8, 260, 195, 4, 2, 1};

    logic clk = 1'b0;
    logic p1 = 1'b0;
    logic p2 = 1'b0;
    logic strobe_clock = 1'b0;
    logic [GROUPS-1:0] start = '0;

    int  finished[GROUPS];
    int  missed[GROUPS];
    int  code_low[GROUPS];
    int  code_high[GROUPS];
    real worst[GROUPS];
    real worst_limit[GROUPS];
    int  samples = 0;
    int  cases = 0;
    int  failures = 0;

    // Run one sample of clk, p1, p2 and the comparator strobe
    always begin
        clk = 1'b1;
        #10  p1 = 1'b1;
        #230 p1 = 1'b0;
        #10  clk = 1'b0;
        #10  p2 = 1'b1;
        #185 strobe_clock = 1'b1;
        #43  strobe_clock = 1'b0;
        #2   p2 = 1'b0;
        #10;
    end

    // Stop a run that outlasts every group
    always @(posedge clk) begin
        samples++;
        if (samples > MAX_SAMPLES) begin
            $display("error: the bench ran past %0d samples", MAX_SAMPLES);
            $fatal(1, "trim search bench did not finish");
        end
    end

    task automatic record(input int group, input string name, input logic [4:0] code,
                          input real residue, input real limit, input bit checked,
                          input int errors, input string reason);
        real size = (residue < 0.0) ? -residue : residue;
        finished[group]++;
        if (!$isunknown(code)) begin
            if (code < code_low[group]) code_low[group] = code;
            if (code > code_high[group]) code_high[group] = code;
        end
        if (checked && !(residue > limit && code == 5'd31) && !(residue < -limit && code == 5'd0)
                && size > worst[group]) begin
            worst[group] = size;
            worst_limit[group] = limit;
        end
        if (errors == 1) begin
            missed[group]++;
            $display("miss: %s: %s: %s", group_name[group], name, reason);
        end else if (errors > 1) begin
            missed[group]++;
            $display("miss: %s: %s: %s, and %0d more errors", group_name[group], name, reason, errors - 1);
        end
    endtask

    // Sweep the slice offset across the reach in steps of 0.1 LSB
    for (genvar i = 0; i < 321; i++) begin : sweep_tt
        search_case #(.GROUP(0), .STEP_V(STEP_TT), .SLICE_OFFSET_V(STEP_TT * (i - 165) / 10.0))
            run (.clk, .p1, .p2, .strobe_clock, .start(start[0]));
    end
    for (genvar i = 0; i < 321; i++) begin : sweep_ss_cold
        search_case #(.GROUP(1), .STEP_V(STEP_SS_COLD), .SLICE_OFFSET_V(STEP_SS_COLD * (i - 165) / 10.0))
            run (.clk, .p1, .p2, .strobe_clock, .start(start[1]));
    end
    for (genvar i = 0; i < 321; i++) begin : sweep_ff_hot
        search_case #(.GROUP(2), .STEP_V(STEP_FF_HOT), .SLICE_OFFSET_V(STEP_FF_HOT * (i - 165) / 10.0))
            run (.clk, .p1, .p2, .strobe_clock, .start(start[2]));
    end

    // Pin the code with offsets past either end of the reach
    search_case #(.GROUP(3), .STEP_V(STEP_TT), .SLICE_OFFSET_V(-17.0e-3), .PINNED_CODE(0))
        beyond_tt_low (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_TT), .SLICE_OFFSET_V(-40.0e-3), .PINNED_CODE(0))
        beyond_tt_far_low (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_TT), .SLICE_OFFSET_V(16.0e-3), .PINNED_CODE(31))
        beyond_tt_high (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_TT), .SLICE_OFFSET_V(40.0e-3), .PINNED_CODE(31))
        beyond_tt_far_high (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_SS_COLD), .SLICE_OFFSET_V(-16.0e-3), .PINNED_CODE(0))
        beyond_ss_cold_low (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_SS_COLD), .SLICE_OFFSET_V(15.0e-3), .PINNED_CODE(31))
        beyond_ss_cold_high (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_FF_HOT), .SLICE_OFFSET_V(-19.0e-3), .PINNED_CODE(0))
        beyond_ff_hot_low (.clk, .p1, .p2, .strobe_clock, .start(start[3]));
    search_case #(.GROUP(3), .STEP_V(STEP_FF_HOT), .SLICE_OFFSET_V(18.0e-3), .PINNED_CODE(31))
        beyond_ff_hot_high (.clk, .p1, .p2, .strobe_clock, .start(start[3]));

    // Add comparator offsets of both signs, slice offsets in steps of 0.5 LSB
    for (genvar i = 0; i < 260; i++) begin : comparator_offset
        search_case #(
            .GROUP(4), .STEP_V(STEP_TT),
            .SLICE_OFFSET_V(STEP_TT * ((i % 65) * 0.5 - 16.5)),
            .CMP_OFFSET_V((i / 65 == 0) ? -0.45e-3 : (i / 65 == 1) ? -0.2e-3 : (i / 65 == 2) ? 0.2e-3 : 0.45e-3)
        ) run (.clk, .p1, .p2, .strobe_clock, .start(start[4]));
    end

    // Add decision noise of 0.2, 0.5 and 0.8 mV rms on fixed seeds
    for (genvar i = 0; i < 195; i++) begin : decision_noise
        search_case #(
            .GROUP(5), .STEP_V(STEP_TT),
            .SLICE_OFFSET_V(STEP_TT * ((i % 65) * 0.5 - 16.5)),
            .NOISE_V((i / 65 == 0) ? 0.2e-3 : (i / 65 == 1) ? 0.5e-3 : 0.8e-3),
            .SEED(101 + i)
        ) run (.clk, .p1, .p2, .strobe_clock, .start(start[5]));
    end

    // Restart by reset in the wait, in the decisions and after done
    search_case #(.GROUP(6), .STEP_V(STEP_TT), .SLICE_OFFSET_V(7.3e-3), .RESET_EDGE(2))
        reset_in_wait (.clk, .p1, .p2, .strobe_clock, .start(start[6]));
    search_case #(.GROUP(6), .STEP_V(STEP_TT), .SLICE_OFFSET_V(-11.2e-3), .RESET_EDGE(6))
        reset_after_two (.clk, .p1, .p2, .strobe_clock, .start(start[6]));
    search_case #(.GROUP(6), .STEP_V(STEP_TT), .SLICE_OFFSET_V(4.6e-3), .CMP_OFFSET_V(-0.3e-3),
                  .NOISE_V(0.5e-3), .SEED(17), .RESET_EDGE(8))
        reset_after_four (.clk, .p1, .p2, .strobe_clock, .start(start[6]));
    search_case #(.GROUP(6), .STEP_V(STEP_TT), .SLICE_OFFSET_V(-2.9e-3), .RESET_EDGE(11))
        reset_after_done (.clk, .p1, .p2, .strobe_clock, .start(start[6]));

    // Hold the comparator output high or low
    search_case #(.GROUP(7), .STEP_V(STEP_TT), .SLICE_OFFSET_V(-5.0e-3), .STUCK(1))
        stuck_high (.clk, .p1, .p2, .strobe_clock, .start(start[7]));
    search_case #(.GROUP(7), .STEP_V(STEP_TT), .SLICE_OFFSET_V(5.0e-3), .STUCK(0))
        stuck_low (.clk, .p1, .p2, .strobe_clock, .start(start[7]));

    // Run the default wait of 64 samples
    search_case #(.GROUP(8), .WAIT_SAMPLES(64), .STEP_V(STEP_TT), .SLICE_OFFSET_V(3.8e-3),
                  .CMP_OFFSET_V(0.3e-3), .NOISE_V(0.77e-3), .SEED(64))
        default_wait (.clk, .p1, .p2, .strobe_clock, .start(start[8]));

    initial begin
        string summary;

        $display("trim search on the slice model: wait 4 samples unless stated, residue limit half an LSB plus 4 sigma of noise");

        for (int group = 0; group < GROUPS; group++) begin
            finished[group] = 0;
            missed[group] = 0;
            code_low[group] = 31;
            code_high[group] = 0;
            worst[group] = 0.0;
            worst_limit[group] = 0.0;

            // Run the group's cases side by side, starting between edges
            @(negedge clk);
            #1 start[group] = 1'b1;
            while (finished[group] < group_size[group])
                @(posedge clk);
            @(negedge clk);
            #1 start[group] = 1'b0;

            summary = $sformatf("%s: codes %0d to %0d", group_name[group], code_low[group], code_high[group]);
            if (worst_limit[group] > 0.0)
                summary = {summary, $sformatf(", worst residue %.2f LSB (limit %.2f)",
                                              worst[group], worst_limit[group])};
            $display("%s, %0d of %0d cases missed", summary, missed[group], group_size[group]);
            cases += group_size[group];
            failures += missed[group];
        end

        $display("%0d cases, %0d failing", cases, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
