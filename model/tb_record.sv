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
    int         moving;
    int         warmup;
    real        sampledp;
    real        sampledn;
    real        latep;
    real        laten;
    real        endp;
    real        endn;
    real        period_start;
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
        if (!$value$plusargs("moving=%d", moving))
            moving = 0;
        if (!$value$plusargs("warmup=%d", warmup))
            warmup = 0;
        if (warmup < 0)
            $fatal(1, "tb_record: +warmup=%0d is negative", warmup);
        source = $fopen(input_path, "r");
        if (source == 0)
            $fatal(1, "tb_record: cannot read %s", input_path);
        sink = $fopen(output_path, "w");
        if (sink == 0)
            $fatal(1, "tb_record: cannot write %s", output_path);
        $display("tb_record: %0d samples from %s", samples, input_path);
        $fdisplay(sink, "sample vout_end vout_200ns");

        // Run each sample with the bench's phases: reset, sample at 232 ns, hold from 241 ns.
        // A moving record also gives the input 480 and 490 ns into the period, and the input
        // follows the line through them from 236 ns to the end of hold. The first warmup
        // samples only set the model's memory and are not written.
        for (int index = 0; index < warmup + samples; index++) begin
            if (moving) begin
                fields = $fscanf(source, "%f %f %f %f %f %f\n", sampledp, sampledn, latep, laten,
                                 endp, endn);
                if (fields != 6)
                    $fatal(1, "tb_record: sample %0d of %s is not six numbers", index, input_path);
            end else begin
                fields = $fscanf(source, "%f %f\n", sampledp, sampledn);
                if (fields != 2)
                    $fatal(1, "tb_record: sample %0d of %s is not two numbers", index, input_path);
                latep = sampledp;
                laten = sampledn;
                endp  = sampledp;
                endn  = sampledn;
            end
            vinp = sampledp;
            vinn = sampledn;
            period_start = $realtime;
            p1 = 1'b1;
            #232 p1 = 1'b0;
            fork
                begin
                    #9 p2 = 1'b1;
                    #199 settling = voutp - voutn;
                    #50;
                    if (index >= warmup)
                        $fdisplay(sink, "%0d %.12e %.12e", index - warmup, voutp - voutn,
                                  settling);
                    #4 p2 = 1'b0;
                    #6;
                end
                // Step the input half a nanosecond off the model's own steps
                begin
                    #4.5;
                    while ($realtime - period_start < 495.0) begin
                        vinp = endp + (endp - latep) * ($realtime - period_start - 490.0) / 10.0;
                        vinn = endn + (endn - laten) * ($realtime - period_start - 490.0) / 10.0;
                        #1;
                    end
                end
            join
        end
        $fclose(source);
        $fclose(sink);
        $display("tb_record: wrote %s", output_path);
        $finish;
    end

endmodule
