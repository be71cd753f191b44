// Comparator model

`timescale 1ns / 1ps

module ph_cmp_model #(
    parameter real OFFSET_V = 0.0,
    parameter real NOISE_V  = 0.0,
    parameter int  SEED     = 1
) (
    input  logic strobe,
    input  real  inp,
    input  real  inn,
    output logic q
);

    int  seed = SEED;
    real noise;

    initial q = 1'b0;

    // Decide on the rising strobe, with a fresh Gaussian draw of input noise each time
    always @(posedge strobe) begin
        noise = NOISE_V * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
        q = (inp - inn + OFFSET_V + noise) > 0.0;
    end

endmodule
