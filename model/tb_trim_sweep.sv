// Trim sweeps on the slice model

`timescale 1ns / 1ps

// One search from reset against one slice offset
module trim_sweep_case #(
    parameter real SLICE_OFFSET_V = 0.0,
    parameter real CMP_OFFSET_V   = 0.0,
    parameter real NOISE_V        = 0.0,
    parameter int  SEED           = 1
) (
    input  logic       clk,
    input  logic       p1,
    input  logic       p2,
    input  logic       cmp_clk,
    input  logic       rst_n,
    output logic       done,
    output logic [4:0] code,
    output real        residue
);

    logic cal;
    logic th;
    logic cmp_q;
    logic strobe;
    real  voutp;
    real  voutn;

    ph_trim search (
        .clk  (clk),
        .rst_n(rst_n),
        .cmp_q(cmp_q),
        .cal  (cal),
        .th   (th),
        .trim (code),
        .done (done)
    );

    ph_slice_fitted #(
        .OWN_OFFSET    (1'b1),
        .SLICE_OFFSET_V(SLICE_OFFSET_V)
    ) slice (
        .p1   (p1),
        .p2   (p2),
        .cal  (cal),
        .trim (code),
        .th   (th),
        .vinp (0.6),
        .vinn (0.6),
        .voutp(voutp),
        .voutn(voutn)
    );

    // Strobe only while calibrating
    assign strobe = cmp_clk & cal;

    ph_cmp_model #(
        .OFFSET_V(CMP_OFFSET_V),
        .NOISE_V (NOISE_V),
        .SEED    (SEED)
    ) comparator (
        .strobe(strobe),
        .inp   (voutp),
        .inn   (voutn),
        .q     (cmp_q)
    );

    // Residue seen by the comparator, read after a hold at the final code with th low
    assign residue = voutp - voutn + CMP_OFFSET_V;

endmodule


module tb_trim_sweep;

    `include "model_params.svh"

    // Offsets from LOW to HIGH tenths of an LSB
    parameter int  LOW       = -170;
    parameter int  HIGH      = 160;
    parameter real CMP_OFFSET_V = 0.0;
    parameter real NOISE_V   = 0.0;
    parameter int  SAMPLES   = 80;

    localparam int COUNT = HIGH - LOW + 1;

    logic clk = 1'b1;
    logic p1 = 1'b1;
    logic p2 = 1'b0;
    logic cmp_clk = 1'b0;
    logic rst_n;
    logic [COUNT-1:0] done;
    logic [4:0] codes [COUNT];
    real residues [COUNT];
    int sink;
    string output_path;

    genvar index;
    generate
        for (index = 0; index < COUNT; index++) begin : offsets
            trim_sweep_case #(
                .SLICE_OFFSET_V(TRIM_STEP_V * real'(LOW + index) / 10.0),
                .CMP_OFFSET_V  (CMP_OFFSET_V),
                .NOISE_V       (NOISE_V),
                .SEED          (index + 1)
            ) sweep (
                .clk    (clk),
                .p1     (p1),
                .p2     (p2),
                .cmp_clk(cmp_clk),
                .rst_n  (rst_n),
                .done   (done[index]),
                .code   (codes[index]),
                .residue(residues[index])
            );
        end
    endgenerate

    // Run the bench phases, with the search clocked at the start of p1
    initial begin
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "tb_trim_sweep: give +out=FILE");
        sink = $fopen(output_path, "w");
        if (sink == 0)
            $fatal(1, "tb_trim_sweep: cannot write %s", output_path);
        $display("tb_trim_sweep: %0d offsets, comparator offset %.3g V, noise %.3g V",
                 COUNT, CMP_OFFSET_V, NOISE_V);

        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #400;
        repeat (SAMPLES) begin
            clk = 1'b1;
            p1 = 1'b1;
            #232 p1 = 1'b0;
            #9 p2 = 1'b1;
            #9 clk = 1'b0;
            #194 cmp_clk = 1'b1;
            #43 cmp_clk = 1'b0;
            #7 p2 = 1'b0;
            #6;
        end

        $fdisplay(sink, "offset_lsb code residue_v done");
        for (int place = 0; place < COUNT; place++)
            $fdisplay(sink, "%.1f %0d %.9e %0d", real'(LOW + place) / 10.0, codes[place],
                      residues[place], done[place]);
        $fclose(sink);
        $display("tb_trim_sweep: wrote %s", output_path);
        $finish;
    end

endmodule


module tb_trim_codes;

    logic       p1 = 1'b1;
    logic       p2 = 1'b0;
    logic [4:0] code = 5'd0;
    logic       half = 1'b0;
    real        voutp;
    real        voutn;
    int         sink;
    string      output_path;

    ph_slice_fitted slice (
        .p1   (p1),
        .p2   (p2),
        .cal  (1'b1),
        .trim (code),
        .th   (half),
        .vinp (0.6),
        .vinn (0.6),
        .voutp(voutp),
        .voutn(voutn)
    );

    // Hold one sample at every code, th low and high, and read the end of p2
    initial begin
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "tb_trim_codes: give +out=FILE");
        sink = $fopen(output_path, "w");
        if (sink == 0)
            $fatal(1, "tb_trim_codes: cannot write %s", output_path);
        $fdisplay(sink, "code th held_v");
        for (int value = 0; value < 64; value++) begin
            code = value[4:0];
            half = value[5];
            p1 = 1'b1;
            #232 p1 = 1'b0;
            #9 p2 = 1'b1;
            #249 $fdisplay(sink, "%0d %0d %.9e", code, half, voutp - voutn);
            #4 p2 = 1'b0;
            #6;
        end
        $fclose(sink);
        $display("tb_trim_codes: wrote %s", output_path);
        $finish;
    end

endmodule
