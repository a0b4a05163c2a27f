// ------------------------------------------------------------------------------
// manor_amp.sv    Amplitude search over the tail DAC
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module manor_amp (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       start,
    input  logic       above,
    output logic [4:0] amp,
    output logic       amp_done
);

    // A code change is sampled four cycles later, when the tank, the tail
    // line and the hold node have settled, and decided on one cycle after
    // that through the sample flop.
    localparam logic [2:0] WAIT_CYCLES = 3'd4;
    localparam logic [4:0] MIDDLE      = 5'd16;
    localparam logic [4:0] TOP         = 5'd31;

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        DECIDE,
        FINISHED
    } state_t;

    // ------------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge en)
        if (!en) reset_sync <= 2'b00;
        else     reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------------
    // Comparator sample
    // ------------------------------------------------------------------------------

    // above comes from a latch clocked by ref, so one flop keeps a late
    // resolution out of the search state
    logic above_sample;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) above_sample <= 1'b0;
        else          above_sample <= above;

    // ------------------------------------------------------------------------------
    // Binary search
    // ------------------------------------------------------------------------------

    state_t     state;
    logic [2:0] timer;
    logic [2:0] bit_index;
    logic [4:0] bit_mask;
    logic [4:0] decided;

    assign bit_mask = 5'b1 << bit_index;
    assign decided  = above_sample ? amp & ~bit_mask : amp;

    // The search ends on the lowest code that read above the target, one step
    // over the highest that read below, or on the top code
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            timer     <= '0;
            bit_index <= 3'd4;
            amp       <= MIDDLE;
            amp_done  <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        timer <= '0;
                        state <= WAIT;
                    end

                WAIT: begin
                    timer <= timer + 3'd1;
                    if (timer == WAIT_CYCLES - 3'd1) state <= DECIDE;
                end

                DECIDE: begin
                    timer <= '0;
                    if (bit_index == 3'd0) begin
                        amp      <= decided == TOP ? TOP : decided + 5'd1;
                        amp_done <= 1'b1;
                        state    <= FINISHED;
                    end else begin
                        amp       <= decided | (bit_mask >> 1);
                        bit_index <= bit_index - 3'd1;
                        state     <= WAIT;
                    end
                end

                default:
                    timer <= timer;
            endcase
        end

endmodule
