// Sign-sign LMS engine for the VGA gain, the three taps and the six slicer offsets
//
// At start-up each slicer's trim code steps by the majority of its outputs over a window of
// words while the VGA is muted. In traffic the error slicers' thresholds alternate between
// +dLev and -dLev in frames, and only samples whose data decision has the frame's sign are
// used. Each code accumulates its votes and steps by one when the sum reaches its limit, so
// the limit is the step size. The midpoint of the two levels carries each half's data and
// error trims, and the CDR's edge votes of rising against falling transitions carry the
// edge slicers' trims.
`timescale 1ns / 1ps

module rx_lms (
    input  logic             ck8,
    input  logic             rst_n,
    input  logic             word_valid,
    input  logic [15:0]      data,
    input  logic [15:0]      error,
    input  logic [15:0]      edges,
    input  logic [2:0]       data_before,
    input  logic             trim_run,
    input  logic             thresholds_on,
    input  logic             gain_run,
    input  logic             taps_run,
    input  logic             tracking,
    input  logic             gain_enable,
    input  logic             taps_enable,
    input  logic             offsets_enable,
    input  logic             freeze,
    input  logic [5:0]       dlev,
    input  logic [11:0]      gain_limit,
    input  logic [11:0]      tap_limit,
    input  logic [11:0]      offset_limit,
    input  logic [1:0]       track_shift,
    input  logic [7:0]       trim_window,
    input  logic [11:0]      frame_words,
    output logic [3:0]       gain,
    output logic [2:0][4:0]  taps,
    output logic [5:0][6:0]  offsets,
    output logic [1:0][6:0]  error_codes,
    output logic             frame_positive,
    output logic             live,
    output logic             trim_update,
    output logic [5:0]       trim_rail,
    output logic             gain_rail,
    output logic             tap_rail,
    output logic             code_rail
);

    localparam int MIN_FRAME = 256;
    localparam int BLANK_WORDS = 16;
    localparam logic [15:0] EVEN = 16'h5555;
    localparam logic [15:0] ODD = 16'hAAAA;

    function automatic logic [4:0] ones(input logic [15:0] bits);
        ones = 5'($countones(bits));
    endfunction

    // votes of +1 where hit is set and -1 elsewhere, over the mask
    function automatic logic signed [5:0] votes(input logic [15:0] mask, input logic [15:0] hit);
        votes = $signed({1'b0, ones(mask & hit)}) * 6'sd2 - $signed({1'b0, ones(mask)});
    endfunction

    function automatic logic signed [6:0] clamp_code(input logic signed [7:0] value);
        if (value > 8'sd63)       clamp_code = 7'sd63;
        else if (value < -8'sd63) clamp_code = -7'sd63;
        else                      clamp_code = value[6:0];
    endfunction

    // error threshold frames and blanking
    logic [11:0] frame_count;
    logic [4:0]  blank;
    logic [5:0]  dlev_applied;
    logic        frames_on;
    logic [11:0] frame_last;
    logic        pair_end;

    assign frames_on  = thresholds_on && !freeze;
    assign frame_last = (frame_words < 12'(MIN_FRAME) ? 12'(MIN_FRAME) : frame_words) - 12'd1;
    assign pair_end   = frames_on && !frame_positive && frame_count == frame_last;

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            frame_positive <= 1'b1;
            frame_count    <= '0;
            blank          <= 5'(BLANK_WORDS);
            dlev_applied   <= 6'd32;
        end else begin
            dlev_applied <= dlev;
            if (!frames_on) begin
                frame_positive <= 1'b1;
                frame_count    <= '0;
                blank          <= 5'(BLANK_WORDS);
            end else if (frame_count == frame_last) begin
                frame_positive <= !frame_positive;
                frame_count    <= '0;
                blank          <= 5'(BLANK_WORDS);
            end else begin
                frame_count <= frame_count + 12'd1;
                if (dlev != dlev_applied) blank <= 5'(BLANK_WORDS);
                else if (blank != 0)      blank <= blank - 5'd1;
            end
        end
    end

    assign live = word_valid && frames_on && blank == 0 && dlev == dlev_applied;

    // decisions of this word and the three before it, history[j + 3] is data bit j
    logic [18:0] history;
    logic [15:0] usable;
    logic [15:0] transitions;

    assign history     = {data, data_before};
    assign usable      = live ? (frame_positive ? data : ~data) : 16'h0000;
    assign transitions = data ^ history[17:2];

    // votes of the word, registered, so the loops below act one word later
    logic signed [5:0] gain_vote;
    logic signed [5:0] tap_vote [3];
    logic signed [5:0] mid_vote [2];
    logic signed [5:0] edge_vote [2];
    logic              vote_live, vote_valid, vote_pair_end;

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            gain_vote     <= '0;
            for (int k = 0; k < 3; k++) tap_vote[k] <= '0;
            for (int h = 0; h < 2; h++) begin
                mid_vote[h]  <= '0;
                edge_vote[h] <= '0;
            end
            vote_live     <= 1'b0;
            vote_valid    <= 1'b0;
            vote_pair_end <= 1'b0;
        end else begin
            gain_vote <= -votes(usable, ~(error ^ data));
            for (int k = 0; k < 3; k++)
                tap_vote[k] <= votes(usable, ~(error ^ history[17 - k -: 16]));
            mid_vote[0] <= votes(usable & EVEN, error);
            mid_vote[1] <= votes(usable & ODD, error);
            // edge bit j comes from the odd edge slicer for even j
            edge_vote[0]  <= votes(transitions & ODD, edges);
            edge_vote[1]  <= votes(transitions & EVEN, edges);
            vote_live     <= live;
            vote_valid    <= word_valid && !freeze;
            vote_pair_end <= pair_end;
        end
    end

    // limits, slower in tracking
    logic [17:0] gain_step, tap_step;
    logic signed [19:0] offset_step;

    assign gain_step   = tracking ? {6'd0, gain_limit} << track_shift : {6'd0, gain_limit};
    assign tap_step    = tracking ? {6'd0, tap_limit} << track_shift : {6'd0, tap_limit};
    assign offset_step = $signed({8'd0, offset_limit});

    // gain and taps
    logic signed [18:0] gain_sum, gain_total;
    logic signed [18:0] tap_sum [3];
    logic signed [18:0] tap_total [3];
    logic               gain_on, taps_on;

    assign gain_on    = gain_run && gain_enable && vote_live && !freeze;
    assign taps_on    = taps_run && taps_enable && vote_live && !freeze;
    assign gain_total = gain_sum + 19'(gain_vote);

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            gain     <= 4'd8;
            gain_sum <= '0;
        end else if (gain_on) begin
            if (gain_total >= $signed({1'b0, gain_step})) begin
                gain_sum <= '0;
                if (gain != 4'd15) gain <= gain + 4'd1;
            end else if (-gain_total >= $signed({1'b0, gain_step})) begin
                gain_sum <= '0;
                if (gain != 4'd0) gain <= gain - 4'd1;
            end else begin
                gain_sum <= gain_total;
            end
        end
    end

    for (genvar k = 0; k < 3; k++) begin : tap_loop
        assign tap_total[k] = tap_sum[k] + 19'(tap_vote[k]);

        always_ff @(posedge ck8 or negedge rst_n) begin
            if (!rst_n) begin
                taps[k]    <= '0;
                tap_sum[k] <= '0;
            end else if (taps_on) begin
                if (tap_total[k] >= $signed({1'b0, tap_step})) begin
                    tap_sum[k] <= '0;
                    if ($signed(taps[k]) != 5'sd15) taps[k] <= taps[k] + 5'd1;
                end else if (-tap_total[k] >= $signed({1'b0, tap_step})) begin
                    tap_sum[k] <= '0;
                    if ($signed(taps[k]) != -5'sd15) taps[k] <= taps[k] - 5'd1;
                end else begin
                    tap_sum[k] <= tap_total[k];
                end
            end
        end
    end

    // offset trim window at start-up
    // The first words of each window still carry decisions made with the codes before the
    // update, through the deserialiser and gearbox, so they are settled out and not counted.
    logic [4:0]      window_count;
    logic [6:0]      trim_ones [6];
    logic [4:0]      word_ones [6];
    logic [3:0]      count_words, settle_words;
    logic [7:0]      window_bits;
    logic            trim_on, counting, window_end;

    always_comb begin
        word_ones[0] = ones(data & EVEN);
        word_ones[1] = ones(data & ODD);
        word_ones[2] = ones(error & EVEN);
        word_ones[3] = ones(error & ODD);
        word_ones[4] = ones(edges & ODD);
        word_ones[5] = ones(edges & EVEN);
    end

    assign count_words  = trim_window[3:0] == 4'd0 ? 4'd1 : trim_window[3:0];
    assign settle_words = trim_window[7:4] == 4'd0 ? 4'd1 : trim_window[7:4];
    assign window_bits  = {1'b0, count_words, 3'b000};
    assign trim_on      = trim_run && word_valid && offsets_enable && !freeze;
    assign counting     = trim_on && window_count >= {1'b0, settle_words};
    assign window_end   = trim_on && window_count == {1'b0, settle_words} + {1'b0, count_words} - 5'd1;

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            trim_update  <= 1'b0;
            for (int i = 0; i < 6; i++) trim_ones[i] <= '0;
        end else begin
            trim_update <= window_end;
            if (!trim_on || window_end) begin
                window_count <= '0;
                for (int i = 0; i < 6; i++) trim_ones[i] <= '0;
            end else begin
                window_count <= window_count + 5'd1;
                if (counting)
                    for (int i = 0; i < 6; i++) trim_ones[i] <= trim_ones[i] + 7'(word_ones[i]);
            end
        end
    end

    // trim codes: majority at start-up, then the midpoint and edge loops in tracking
    logic signed [19:0] mid_sum [2];
    logic signed [19:0] edge_sum [2];

    function automatic logic signed [19:0] saturate_add(input logic signed [19:0] sum,
                                                         input logic signed [5:0] vote);
        logic signed [20:0] wide;
        wide = 21'(sum) + 21'(vote);
        if (wide > 21'sd524287)       saturate_add = 20'sd524287;
        else if (wide < -21'sd524287) saturate_add = -20'sd524287;
        else                          saturate_add = wide[19:0];
    endfunction

    // more ones than zeros with the input muted: the threshold sits below zero
    logic signed [1:0] majority [6];

    for (genvar i = 0; i < 6; i++) begin : trim_majority
        logic [7:0] twice;

        assign twice       = {trim_ones[i] + 7'(word_ones[i]), 1'b0};
        assign majority[i] = twice > window_bits ? 2'sd1 : twice < window_bits ? -2'sd1 : 2'sd0;
    end

    // the midpoint moves both slicers of a half, once per pair of frames
    logic signed [19:0] mid_total [2];
    logic signed [19:0] edge_total [2];
    logic               mid_on, edge_on;
    logic [1:0]         mid_fire, edge_fire;

    assign mid_on  = tracking && offsets_enable && vote_live && !freeze;
    assign edge_on = tracking && offsets_enable && vote_valid;

    for (genvar h = 0; h < 2; h++) begin : offset_loops
        assign mid_total[h]  = saturate_add(mid_sum[h], mid_vote[h]);
        assign edge_total[h] = saturate_add(edge_sum[h], edge_vote[h]);
        assign mid_fire[h]   = mid_on && vote_pair_end &&
                               (mid_total[h] >= offset_step || -mid_total[h] >= offset_step);
        assign edge_fire[h]  = edge_on && (edge_total[h] >= offset_step || -edge_total[h] >= offset_step);

        always_ff @(posedge ck8 or negedge rst_n) begin
            if (!rst_n) begin
                mid_sum[h]  <= '0;
                edge_sum[h] <= '0;
            end else begin
                if (mid_on)  mid_sum[h]  <= mid_fire[h] ? '0 : mid_total[h];
                if (edge_on) edge_sum[h] <= edge_fire[h] ? '0 : edge_total[h];
            end
        end
    end

    // one step of -1, 0 or +1 for each trim code
    logic signed [1:0] step [6];

    always_comb begin
        for (int i = 0; i < 6; i++) step[i] = window_end ? majority[i] : 2'sd0;
        for (int h = 0; h < 2; h++) begin
            if (mid_fire[h]) begin
                step[h]     = mid_total[h] > 0 ? 2'sd1 : -2'sd1;
                step[2 + h] = step[h];
            end
            if (edge_fire[h]) step[4 + h] = edge_total[h] > 0 ? 2'sd1 : -2'sd1;
        end
    end

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            offsets <= '0;
        end else begin
            for (int i = 0; i < 6; i++)
                offsets[i] <= clamp_code(8'($signed(offsets[i])) + 8'(step[i]));
        end
    end

    // whole codes of the error slicers, their own trim plus the frame's threshold
    logic signed [7:0] threshold;

    assign threshold = !thresholds_on ? 8'sd0 :
                       frame_positive ? $signed({2'b00, dlev}) : -$signed({2'b00, dlev});

    always_comb begin
        for (int h = 0; h < 2; h++)
            error_codes[h] = clamp_code(8'($signed(offsets[2 + h])) + threshold);
    end

    // codes at a rail
    always_comb begin
        for (int i = 0; i < 6; i++)
            trim_rail[i] = offsets[i] == 7'sd63 || offsets[i] == -7'sd63;
        gain_rail = gain == 4'd0 || gain == 4'd15;
        tap_rail  = 1'b0;
        for (int k = 0; k < 3; k++)
            tap_rail |= taps[k] == 5'sd15 || taps[k] == -5'sd15;
        code_rail = gain_rail || tap_rail || |trim_rail;
    end

endmodule
