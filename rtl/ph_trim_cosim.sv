// Trim search for d_cosim

module ph_trim_cosim #(
    parameter int WAIT_SAMPLES = 64
) (
    input  logic [2:0] din,
    output logic [7:0] dout
);

    logic       cal;
    logic       th;
    logic [4:0] trim;
    logic       done;

    ph_trim #(
        .WAIT_SAMPLES(WAIT_SAMPLES)
    ) search (
        .clk  (din[2]),
        .rst_n(din[1]),
        .cmp_q(din[0]),
        .cal  (cal),
        .th   (th),
        .trim (trim),
        .done (done)
    );

    // The first pin of a d_cosim vector is the MSB of its port, so the
    // instance pin order (clk rst_n cmp_q, cal th t0..t4 done) fixes these bits.
    assign dout = {cal, th, trim[0], trim[1], trim[2], trim[3], trim[4], done};

endmodule
