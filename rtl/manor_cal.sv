// ------------------------------------------------------------------------------
// manor_cal.sv    Band search and count window
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module manor_cal (
    input  logic        ref_clk,
    input  logic        en,
    input  logic        test,
    input  logic        amp_en,
    input  logic [10:0] target,
    input  logic        div64,
    input  logic        amp_done,
    output logic [5:0]  band,
    output logic        park,
    output logic        done,
    output logic        gate,
    output logic        amp_start
);

    // A band change settles to 100 ppm within 80 ns at the slow corner (a
    // switch turned off), so each window opens four cycles after it.
    localparam logic [7:0] SETTLE_CYCLES = 8'd4;
    localparam logic [7:0] READ_CYCLES   = 8'd2;

    typedef enum logic [2:0] {
        SAMPLE,
        SETTLE,
        WINDOW,
        READ,
        DECIDE,
        AMPLITUDE,
        ADJUST,
        FINISHED
    } state_t;

    // ------------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------------

    // en clears both domains at once and each domain leaves reset on its own clock
    logic [1:0] ref_sync;
    logic [1:0] div_sync;
    logic       ref_reset_n;
    logic       div_reset_n;

    always_ff @(posedge ref_clk or negedge en)
        if (!en) ref_sync <= 2'b00;
        else     ref_sync <= {ref_sync[0], 1'b1};

    // The div64 domain is cleared from the reference domain's reset, which
    // falls with en as well. div64 does not run while en is low, so a clear
    // from en alone would leave this domain unknown when en is low from
    // power-up and never falls.
    always_ff @(posedge div64 or negedge ref_reset_n)
        if (!ref_reset_n) div_sync <= 2'b00;
        else              div_sync <= {div_sync[0], 1'b1};

    assign ref_reset_n = ref_sync[1];
    assign div_reset_n = div_sync[1];

    // ------------------------------------------------------------------------------
    // div64 domain counter
    // ------------------------------------------------------------------------------

    logic [2:0]  gate_sync;
    logic [11:0] count;

    always_ff @(posedge div64 or negedge div_reset_n)
        if (!div_reset_n) gate_sync <= 3'b000;
        else              gate_sync <= {gate_sync[1:0], gate};

    // The first edge of a window restarts the count, so no reset crosses from the
    // reference domain. The count saturates rather than wrap.
    always_ff @(posedge div64 or negedge div_reset_n)
        if (!div_reset_n)
            count <= '0;
        else if (gate_sync[1] && !gate_sync[2])
            count <= 12'd1;
        else if (gate_sync[1] && count != 12'hfff)
            count <= count + 12'd1;

    // The counter toggles started at the first edge of every window. A window
    // in which div64 never ran leaves it alone, and is read as a count of 0
    // rather than the last window's count.
    logic started;

    always_ff @(posedge div64 or negedge div_reset_n)
        if (!div_reset_n)                       started <= 1'b0;
        else if (gate_sync[1] && !gate_sync[2]) started <= ~started;

    // ------------------------------------------------------------------------------
    // Reference domain search
    // ------------------------------------------------------------------------------

    state_t      state;
    logic [7:0]  timer;
    logic        test_mode;
    logic        amp_mode;
    logic [10:0] target_count;
    logic [2:0]  bit_index;
    logic        zero_window;
    logic [11:0] captured;
    logic [1:0]  started_sync;
    logic        started_seen;
    logic [5:0]  kept_code;
    logic [5:0]  cleared_code;
    logic [17:0] kept_value;
    logic [17:0] cleared_value;
    logic        kept_valid;
    logic        cleared_valid;
    logic        recount;
    logic [11:0] last_count;
    logic [11:0] previous_count;
    logic signed [13:0] offset;

    logic [7:0]  window_last;
    logic [17:0] value;
    logic        above;
    logic [5:0]  next_kept_code;
    logic [5:0]  next_cleared_code;
    logic [17:0] next_kept_value;
    logic [17:0] next_cleared_value;
    logic        next_kept_valid;
    logic        next_cleared_valid;
    logic [18:0] kept_distance;
    logic [18:0] cleared_distance;
    logic [5:0]  nearest;
    logic [5:0]  bit_mask;
    logic        recount_mode;
    logic [11:0] step;
    logic signed [14:0] span;
    logic signed [14:0] twice_offset;

    assign window_last = test_mode ? 8'd3 : 8'd255;
    assign value       = test_mode ? {captured, 6'b0} : {6'b0, captured};
    assign above       = value > {7'b0, target_count};
    assign bit_mask    = 6'b1 << bit_index;

    // One band step in counts, from the last two windows of the band search,
    // which are always at neighbouring codes. A step of 0 (div64 stopped)
    // leaves the code where it is.
    assign recount_mode = amp_mode && !test_mode;
    assign step         = last_count > previous_count ? last_count - previous_count
                                                      : previous_count - last_count;
    assign span         = step == '0 ? 15'sh3fff : $signed({3'b0, step});
    assign twice_offset = {offset, 1'b0};

    // Outcome of the window just read
    always_comb begin
        next_kept_code     = kept_code;
        next_kept_value    = kept_value;
        next_kept_valid    = kept_valid;
        next_cleared_code  = cleared_code;
        next_cleared_value = cleared_value;
        next_cleared_valid = cleared_valid;
        if (above) begin
            next_cleared_code  = band;
            next_cleared_value = value;
            next_cleared_valid = 1'b1;
        end else begin
            next_kept_code     = band;
            next_kept_value    = value;
            next_kept_valid    = 1'b1;
        end
    end

    // Final pick between the two neighbours of the target. A tie keeps the lower
    // code. With no lower neighbour the target is below code 0, with no upper one
    // it is above code 63.
    assign kept_distance    = {8'b0, target_count} - {1'b0, next_kept_value};
    assign cleared_distance = {1'b0, next_cleared_value} - {8'b0, target_count};

    always_comb begin
        if (!next_cleared_valid)
            nearest = next_kept_code;
        else if (!next_kept_valid)
            nearest = next_cleared_code;
        else if (cleared_distance < kept_distance)
            nearest = next_cleared_code;
        else
            nearest = next_kept_code;
    end

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) started_sync <= 2'b00;
        else              started_sync <= {started_sync[0], started};

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state          <= SAMPLE;
            timer          <= '0;
            test_mode      <= 1'b0;
            amp_mode       <= 1'b0;
            target_count   <= '0;
            bit_index      <= 3'd5;
            zero_window    <= 1'b0;
            captured       <= '0;
            started_seen   <= 1'b0;
            kept_code      <= '0;
            cleared_code   <= '0;
            kept_value     <= '0;
            cleared_value  <= '0;
            kept_valid     <= 1'b0;
            cleared_valid  <= 1'b0;
            recount        <= 1'b0;
            last_count     <= '0;
            previous_count <= '0;
            offset         <= '0;
            band           <= 6'd32;
            park           <= 1'b1;
            done           <= 1'b0;
            gate           <= 1'b0;
            amp_start      <= 1'b0;
        end else begin
            timer <= timer + 8'd1;
            case (state)
                SAMPLE: begin
                    test_mode    <= test;
                    amp_mode     <= amp_en;
                    target_count <= target;
                    timer        <= '0;
                    state        <= SETTLE;
                end

                SETTLE:
                    if (timer == SETTLE_CYCLES - 8'd1) begin
                        timer <= '0;
                        gate  <= 1'b1;
                        state <= WINDOW;
                    end

                WINDOW:
                    if (timer == window_last) begin
                        timer <= '0;
                        gate  <= 1'b0;
                        state <= READ;
                    end

                // The count is static here, more than three div64 periods after the gate fell
                READ:
                    if (timer == READ_CYCLES - 8'd1) begin
                        captured     <= started_sync[1] != started_seen ? count : 12'd0;
                        started_seen <= started_sync[1];
                        state        <= DECIDE;
                    end

                DECIDE: begin
                    timer <= '0;
                    if (recount) begin
                        offset <= $signed({3'b0, target_count}) - $signed({2'b0, captured});
                        state  <= ADJUST;
                    end else begin
                        kept_code      <= next_kept_code;
                        kept_value     <= next_kept_value;
                        kept_valid     <= next_kept_valid;
                        cleared_code   <= next_cleared_code;
                        cleared_value  <= next_cleared_value;
                        cleared_valid  <= next_cleared_valid;
                        last_count     <= captured;
                        previous_count <= last_count;
                        // With a recount to come, a target below code 1 is
                        // left to it rather than given a window at code 0
                        if (zero_window || (bit_index == 3'd0 && (next_kept_valid || recount_mode))) begin
                            band <= nearest;
                            if (amp_mode) begin
                                amp_start <= 1'b1;
                                state     <= AMPLITUDE;
                            end else begin
                                park  <= 1'b0;
                                done  <= 1'b1;
                                state <= FINISHED;
                            end
                        end else if (bit_index == 3'd0) begin
                            // Every bit cleared, so code 0 gets a window of its own
                            band        <= 6'd0;
                            zero_window <= 1'b1;
                            state       <= SETTLE;
                        end else begin
                            band      <= (above ? band & ~bit_mask : band) | (bit_mask >> 1);
                            bit_index <= bit_index - 3'd1;
                            state     <= SETTLE;
                        end
                    end
                end

                // vtune stays parked while the amplitude search reads the
                // swing. The new tail current pulls the landing code's
                // frequency, so a normal-mode search counts that code once
                // more at the final amplitude code.
                AMPLITUDE:
                    if (amp_done && recount_mode) begin
                        timer   <= '0;
                        recount <= 1'b1;
                        state   <= SETTLE;
                    end else if (amp_done) begin
                        park  <= 1'b0;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end

                // Moves the landing code by round((target - count) / step),
                // one code a cycle, and stays on a tie
                ADJUST:
                    if (twice_offset > span && band != 6'd63) begin
                        band   <= band + 6'd1;
                        offset <= offset - $signed(span[13:0]);
                    end else if (twice_offset < -span && band != 6'd0) begin
                        band   <= band - 6'd1;
                        offset <= offset + $signed(span[13:0]);
                    end else begin
                        park  <= 1'b0;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end

                default:
                    timer <= timer;
            endcase
        end

endmodule
