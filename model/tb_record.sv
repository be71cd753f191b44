// Slice model record run

`timescale 1ns / 1ps

module tb_record;

    localparam real PERIOD_NS = 500.0;

    logic       p1 = 1'b1;
    logic       p2 = 1'b0;
    real        vinp = 0.6;
    real        vinn = 0.6;
    real        voutp;
    real        voutn;
    real        settling;
    int         samples;
    int         source;
    int         sink;
    int         fields;
    string      input_path;
    string      output_path;

    ph_slice_fitted slice (
        .p1   (p1),
        .p2   (p2),
        .cal  (1'b0),
        .trim (5'd16),
        .th   (1'b0),
        .vinp (vinp),
        .vinn (vinn),
        .voutp(voutp),
        .voutn(voutn)
    );

    initial begin
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            $fatal(1, "tb_record: give +samples=N");
        if (!$value$plusargs("in=%s", input_path))
            $fatal(1, "tb_record: give +in=FILE");
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "tb_record: give +out=FILE");
        source = $fopen(input_path, "r");
        if (source == 0)
            $fatal(1, "tb_record: cannot read %s", input_path);
        sink = $fopen(output_path, "w");
        if (sink == 0)
            $fatal(1, "tb_record: cannot write %s", output_path);
        $display("tb_record: %0d samples from %s", samples, input_path);
        $fdisplay(sink, "sample vout_end vout_200ns");

        // Run each sample with the bench's phases: reset, sample at 232 ns, hold from 241 ns
        for (int index = 0; index < samples; index++) begin
            fields = $fscanf(source, "%f %f\n", vinp, vinn);
            if (fields != 2)
                $fatal(1, "tb_record: sample %0d of %s is not two numbers", index, input_path);
            p1 = 1'b1;
            #232 p1 = 1'b0;
            #9 p2 = 1'b1;
            #199 settling = voutp - voutn;
            #50 $fdisplay(sink, "%0d %.12e %.12e", index, voutp - voutn, settling);
            #4 p2 = 1'b0;
            #6;
        end
        $fclose(source);
        $fclose(sink);
        $display("tb_record: wrote %s", output_path);
        $finish;
    end

endmodule
