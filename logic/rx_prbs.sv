// PRBS7/15/31 generator and checker, 16 bits a word with bit 0 first
//
// The checker synchronises itself: it predicts each received bit from the bits received
// before it, and once four whole words match it runs on its own predictions and counts every
// received bit that differs, so one flipped bit counts once. Four words in a row with four or
// more errors each drop the lock and it synchronises again. The polynomials are x^7 + x^6 + 1,
// x^15 + x^14 + 1 and x^31 + x^28 + 1 (order 0, 1 and 2), new bit b[n] = b[n-L] ^ b[n-T].
`timescale 1ns / 1ps

module rx_prbs (
    input  logic        ck8,
    input  logic        rst_n,
    input  logic        word_valid,
    input  logic [15:0] data,
    input  logic [1:0]  order,
    input  logic        clear,
    output logic [15:0] pattern,
    output logic        locked,
    output logic [31:0] errors,
    output logic [31:0] words
);

    localparam logic [3:0] SYNC_WORDS = 4'd4;
    localparam logic [2:0] LOSS_WORDS = 3'd4;
    localparam logic [4:0] LOSS_ERRORS = 5'd4;

    // state bit i holds the bit sent i + 1 bits ago; the new bit is state[L - 1] ^ state[T - 1]
    function automatic logic [46:0] advance(input logic [30:0] state, input logic [15:0] received,
                                            input logic use_received, input logic [1:0] kind);
        logic [15:0] predicted;
        logic [30:0] next;
        logic [4:0]  length, tap;
        case (kind)
            2'd0:    {length, tap} = {5'd6, 5'd5};
            2'd1:    {length, tap} = {5'd14, 5'd13};
            default: {length, tap} = {5'd30, 5'd27};
        endcase
        next = state;
        for (int i = 0; i < 16; i++) begin
            predicted[i] = next[length] ^ next[tap];
            next = {next[29:0], use_received ? received[i] : predicted[i]};
        end
        advance = {next, predicted};
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        ones = 5'($countones(bits));
    endfunction

    // generator
    logic [30:0] generator;
    logic [46:0] generated;
    logic [1:0]  kind;

    assign kind      = order == 2'd3 ? 2'd2 : order;
    assign generated = advance(generator, 16'h0000, 1'b0, kind);

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            generator <= '1;
            pattern   <= '0;
        end else begin
            generator <= generated[46:16] == '0 ? '1 : generated[46:16];
            pattern   <= generated[15:0];
        end
    end

    // checker
    logic [30:0] state;
    logic [46:0] checked;
    logic [4:0]  mismatches;
    logic [3:0]  clean;
    logic [2:0]  bad;
    logic [1:0]  kind_checked;
    logic        state_live;

    assign checked    = advance(state, data, !locked, kind);
    assign mismatches = ones(checked[15:0] ^ data);
    assign state_live = |checked[46:16];

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            state        <= '0;
            locked       <= 1'b0;
            clean        <= '0;
            bad          <= '0;
            errors       <= '0;
            words        <= '0;
            kind_checked <= 2'd0;
        end else begin
            kind_checked <= kind;

            if (kind != kind_checked) begin
                locked <= 1'b0;
                clean  <= '0;
                bad    <= '0;
            end else if (word_valid) begin
                state <= checked[46:16];
                if (!locked) begin
                    // an all-zero state predicts zeros for ever, so it never counts as clean
                    if (mismatches != 0 || !state_live) begin
                        clean <= '0;
                    end else if (clean == SYNC_WORDS - 4'd1) begin
                        locked <= 1'b1;
                        clean  <= '0;
                        bad    <= '0;
                    end else begin
                        clean <= clean + 4'd1;
                    end
                end else begin
                    if (mismatches < LOSS_ERRORS) begin
                        bad <= '0;
                    end else if (bad == LOSS_WORDS - 3'd1) begin
                        locked <= 1'b0;
                        bad    <= '0;
                    end else begin
                        bad <= bad + 3'd1;
                    end
                end
            end

            // counts while locked, saturating
            if (clear) begin
                errors <= '0;
                words  <= '0;
            end else if (word_valid && locked && kind == kind_checked) begin
                if (errors + 32'(mismatches) >= errors) errors <= errors + 32'(mismatches);
                else                                    errors <= '1;
                if (words != '1) words <= words + 32'd1;
            end
        end
    end

endmodule
