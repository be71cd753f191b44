// Real-number slice model

`timescale 1ns / 1ps

module ph_slice_model #(
    // held transfer, vout = GAIN*v + CUBIC_PER_V2*v^3 + offset
    parameter real GAIN          = 1.0,
    parameter real CUBIC_PER_V2  = 0.0,

    // held output with the inputs shorted, at code 16 and th low
    parameter real OFFSET_V      = 0.0,

    // trim DAC, output step per code (the output falls as the code rises) and the half-unit cell
    parameter real TRIM_STEP_V   = 1.0e-3,
    parameter real HALF_STEP_V   = 0.5e-3,

    // hold-phase settling, one pole behind a slew limit
    parameter real TAU_NS        = 20.0,
    parameter real SLEW_V_PER_NS = 0.02,

    // feed of the live input's rate of change during hold,
    // (FEED_NS + FEED_NS_PER_V2*v^2) times dv/dt, with v the live differential input
    parameter real FEED_NS        = 0.0,
    parameter real FEED_NS_PER_V2 = 0.0,

    // memory of the steps between samples and of the previous sample's cube,
    // (MEMORY + MEMORY_PER_V2*d^2)*d + MEMORY_EARLIER*e + MEMORY_CUBE_PER_V2*u^3,
    // with d the sampled input less the previous one, e the step one period before and u the
    // previous sampled input
    parameter real MEMORY         = 0.0,
    parameter real MEMORY_PER_V2  = 0.0,
    parameter real MEMORY_EARLIER = 0.0,
    parameter real MEMORY_CUBE_PER_V2 = 0.0,

    // held output common mode against the input common mode
    parameter real OCM_V         = 0.6,
    parameter real CM_GAIN       = 0.0,
    parameter real VICM_REF_V    = 0.6,

    parameter real STEP_NS       = 1.0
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

    real sampled;
    real earlier;
    real earliest;
    real vicm;
    real start;
    real target;
    real held;
    real ocm;
    real hold_start;
    real live;
    real previous;

    function automatic real offset(input logic [4:0] code, input logic half);
        return OFFSET_V - TRIM_STEP_V * (real'(code) - 16.0) + (half ? HALF_STEP_V : 0.0);
    endfunction

    function automatic real transfer(input real v);
        return GAIN * v + CUBIC_PER_V2 * v * v * v;
    endfunction

    function automatic real feed(input real v, input real rate);
        return (FEED_NS + FEED_NS_PER_V2 * v * v) * rate;
    endfunction

    function automatic real memory(input real step, input real earlier_step, input real prior);
        return (MEMORY + MEMORY_PER_V2 * step * step) * step + MEMORY_EARLIER * earlier_step
               + MEMORY_CUBE_PER_V2 * prior * prior * prior;
    endfunction

    // Single pole after a slew: the ramp ends where the remaining step equals SLEW*TAU,
    // so the slope is continuous at the change.
    function automatic real settled(input real from, input real to, input real t);
        real step;
        real size;
        real ramp_end;
        step = to - from;
        size = (step < 0.0) ? -step : step;
        if (size <= SLEW_V_PER_NS * TAU_NS)
            return to - step * $exp(-t / TAU_NS);
        ramp_end = (size - SLEW_V_PER_NS * TAU_NS) / SLEW_V_PER_NS;
        if (t < ramp_end)
            return from + ((step < 0.0) ? -1.0 : 1.0) * SLEW_V_PER_NS * t;
        return to - ((step < 0.0) ? -1.0 : 1.0) * SLEW_V_PER_NS * TAU_NS
                    * $exp(-(t - ramp_end) / TAU_NS);
    endfunction

    initial begin
        sampled  = 0.0;
        earlier  = 0.0;
        earliest = 0.0;
        vicm     = VICM_REF_V;
        held     = OFFSET_V;
        ocm      = OCM_V;
    end

    // Sample the column at the end of p1; cal shorts the inputs
    always @(negedge p1) begin
        earliest = earlier;
        earlier  = sampled;
        sampled  = cal ? 0.0 : (vinp - vinn);
        vicm     = (vinp + vinn) / 2.0;
        ocm      = OCM_V + CM_GAIN * (vicm - VICM_REF_V);
    end

    // Reset in unity gain, which leaves the offset on the output
    always @(posedge p1 or trim or th) begin
        if (p1)
            held = offset(trim, th);
    end

    // Settle towards the held value through the hold phase, plus the feed of a moving input
    always @(posedge p2) begin
        start      = offset(trim, th);
        target     = transfer(sampled) + memory(sampled - earlier, earlier - earliest, earlier)
                     + start;
        hold_start = $realtime;
        previous   = vinp - vinn;
        while (p2) begin
            live     = vinp - vinn;
            held     = settled(start, target, $realtime - hold_start)
                       + feed(live, (live - previous) / STEP_NS);
            previous = live;
            #(STEP_NS);
        end
    end

    assign voutp = ocm + held / 2.0;
    assign voutn = ocm - held / 2.0;

endmodule
