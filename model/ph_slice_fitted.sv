// Slice model at the fitted parameters

`timescale 1ns / 1ps

module ph_slice_fitted #(
    // Replace the fitted offset with SLICE_OFFSET_V, for sweeps over the trim reach
    parameter bit  OWN_OFFSET     = 1'b0,
    parameter real SLICE_OFFSET_V = 0.0
) (
    input  logic       p1,
    input  logic       p2,
    input  logic       cal,
    input  logic [4:0] trim,
    input  logic       th,
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn
);

    `include "model_params.svh"

    ph_slice_model #(
        .GAIN         (GAIN),
        .CUBIC_PER_V2 (CUBIC_PER_V2),
        .OFFSET_V     (OWN_OFFSET ? SLICE_OFFSET_V : OFFSET_V),
        .TRIM_STEP_V  (TRIM_STEP_V),
        .HALF_STEP_V  (HALF_STEP_V),
        .TAU_NS       (TAU_NS),
        .SLEW_V_PER_NS(SLEW_V_PER_NS),
        .FEED_NS      (FEED_NS),
        .FEED_NS_PER_V2(FEED_NS_PER_V2),
        .MEMORY       (MEMORY),
        .MEMORY_PER_V2(MEMORY_PER_V2),
        .MEMORY_EARLIER(MEMORY_EARLIER),
        .MEMORY_CUBE_PER_V2(MEMORY_CUBE_PER_V2),
        .OCM_V        (OCM_V),
        .CM_GAIN      (CM_GAIN),
        .VICM_REF_V   (VICM_REF_V)
    ) slice (
        .p1   (p1),
        .p2   (p2),
        .cal  (cal),
        .trim (trim),
        .th   (th),
        .vinp (vinp),
        .vinn (vinn),
        .voutp(voutp),
        .voutn(voutn)
    );

endmodule
