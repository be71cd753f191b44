// Offset trim search

`timescale 1ns / 1ps

module ph_trim #(
    parameter int WAIT_SAMPLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_q,
    output logic       cal,
    output logic       th,
    output logic [4:0] trim,
    output logic       done
);

    localparam int COUNT_BITS = (WAIT_SAMPLES > 1) ? $clog2(WAIT_SAMPLES) : 1;
    localparam logic [COUNT_BITS-1:0] LAST_WAIT = COUNT_BITS'(WAIT_SAMPLES - 1);

    typedef enum logic [1:0] {
        SETTLE = 2'b00,
        SEARCH = 2'b01,
        HOLD   = 2'b10
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            trial;

    // Drive the analog controls from the HOLD bit alone, so that no decode
    // glitch reaches the input short or the half-unit cell.
    assign done = state[1];
    assign cal  = ~state[1];
    assign th   = ~state[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SETTLE;
            count <= '0;
            trial <= 5'b10000;
            trim  <= 5'd16;
        end else begin
            case (state)
                // Let the analog settle at mid-code
                SETTLE: begin
                    if (count == LAST_WAIT)
                        state <= SEARCH;
                    else
                        count <= count + 1'b1;
                end

                // Keep the trial bit while the held output is still positive
                SEARCH: begin
                    trim  <= (cmp_q ? trim : (trim & ~trial)) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0])
                        state <= HOLD;
                end

                default: ;
            endcase
        end
    end

endmodule
