// Eye scanner: one error slicer's threshold and phase against its own half's data slicer
//
// While the scanner is active, gain, taps and offsets are frozen and the CDR keeps running.
// A point moves the error clock one PI code a word to the requested offset from the data
// clock, sets the chosen error slicer's threshold, waits 16 words and then counts the bits
// of that half where the error decision differs from the data decision, and the data ones.
// Positive offsets use the retiming swap, which delivers each error bit one bit late, so the
// error word is realigned by one bit. The swap only changes while the offset is zero, where
// both retiming windows hold the error bit.
`timescale 1ns / 1ps

module rx_scan (
    input  logic              ck8,
    input  logic              rst_n,
    input  logic              word_valid,
    input  logic [15:0]       data,
    input  logic [15:0]       error,
    input  logic              enable,
    input  logic              start,
    input  logic signed [5:0] phase,
    input  logic signed [6:0] threshold,
    input  logic              half,
    input  logic [31:0]       bits,
    output logic              active,
    output logic              override,
    output logic signed [5:0] offset,
    output logic signed [6:0] point_threshold,
    output logic              point_half,
    output logic              rswap,
    output logic              busy,
    output logic              done,
    output logic [31:0]       mismatches,
    output logic [31:0]       counted,
    output logic [31:0]       ones_counted
);

    localparam logic [4:0] BLANK_WORDS = 5'd16;
    localparam logic [15:0] EVEN = 16'h5555;

    typedef enum logic [2:0] {IDLE, MOVE, BLANK, COUNT, PARK} state_t;

    function automatic logic [4:0] ones(input logic [15:0] word);
        ones = 5'($countones(word));
    endfunction

    state_t            state;
    logic signed [5:0] point_phase;
    logic [31:0]       point_bits;
    logic              leaving;
    logic [4:0]        blank;
    logic signed [5:0] target;
    logic              want_swap;

    assign want_swap = !leaving && point_phase > 6'sd0;
    assign target    = leaving ? 6'sd0 : point_phase;
    assign active    = state != IDLE;
    assign override  = active && !leaving;
    assign busy      = state == MOVE || state == BLANK || state == COUNT;

    // error word realigned to the data word before it
    logic [15:0] data_before, error_before, aligned, differ, mask;
    logic [4:0]  word_mismatches;

    assign aligned         = rswap ? {error[0], error_before[15:1]} : error_before;
    assign mask            = point_half ? ~EVEN : EVEN;
    assign differ          = (aligned ^ data_before) & mask;
    assign word_mismatches = ones(differ);

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            data_before  <= '0;
            error_before <= '0;
        end else if (word_valid) begin
            data_before  <= data;
            error_before <= error;
        end
    end

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            point_phase     <= '0;
            point_threshold <= '0;
            point_half      <= 1'b0;
            point_bits      <= '0;
            leaving         <= 1'b0;
            blank           <= '0;
            offset          <= '0;
            rswap           <= 1'b0;
            done            <= 1'b0;
            mismatches      <= '0;
            counted         <= '0;
            ones_counted    <= '0;
        end else begin
            // a new point, or the way back to traffic
            if (enable && start && (state == IDLE || state == PARK)) begin
                state           <= MOVE;
                point_phase     <= phase;
                point_threshold <= threshold;
                point_half      <= half;
                point_bits      <= bits == 0 ? 32'd1 : bits;
                leaving         <= 1'b0;
                done            <= 1'b0;
            end else if (!enable && state != IDLE && !leaving) begin
                state   <= MOVE;
                leaving <= 1'b1;
            end else begin
                case (state)
                    MOVE: begin
                        if (rswap != want_swap) begin
                            if (offset == 6'sd0) rswap <= want_swap;
                            else                 offset <= offset > 6'sd0 ? offset - 6'sd1 : offset + 6'sd1;
                        end else if (offset != target) begin
                            offset <= offset < target ? offset + 6'sd1 : offset - 6'sd1;
                        end else begin
                            state <= BLANK;
                            blank <= BLANK_WORDS - 5'd1;
                        end
                    end
                    BLANK: begin
                        if (blank != 0) begin
                            blank <= blank - 5'd1;
                        end else if (leaving) begin
                            state   <= IDLE;
                            leaving <= 1'b0;
                        end else begin
                            state      <= COUNT;
                            mismatches   <= '0;
                            counted      <= '0;
                            ones_counted <= '0;
                        end
                    end
                    COUNT: begin
                        if (word_valid) begin
                            mismatches   <= mismatches + 32'(word_mismatches);
                            counted      <= counted + 32'd8;
                            ones_counted <= ones_counted + 32'(ones(data_before & mask));
                            if (counted + 32'd8 >= point_bits) begin
                                state <= PARK;
                                done  <= 1'b1;
                            end
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
