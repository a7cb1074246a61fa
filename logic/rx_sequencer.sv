// Start-up sequencer: reset release, offset trim, unmute, CDR lock, gain, taps, tracking
//
// The logic leaves reset through a two-flop synchroniser on ck8 after por_n. Each step
// then runs its loops until its end condition or its time-out, and a step that ends on
// its time-out or leaves a code at a rail raises a sticky fault flag. The sequence goes
// on after a fault, so the lane still comes up as well as it can.
`timescale 1ns / 1ps

module rx_sequencer (
    input  logic        ck8,
    input  logic        por_n,
    input  logic        locked,
    input  logic        trim_update,
    input  logic        lms_live,
    input  logic [5:0]  trim_rail,
    input  logic        gain_rail,
    input  logic        tap_rail,
    input  logic        code_rail,
    input  logic [11:0] fault_clear,
    output logic        rst_n,
    output logic [2:0]  step,
    output logic        mute,
    output logic        trim_run,
    output logic        cdr_run,
    output logic        gain_run,
    output logic        taps_run,
    output logic        tracking,
    output logic [11:0] faults
);

    localparam logic [2:0] STEP_RESET  = 3'd0;
    localparam logic [2:0] STEP_TRIM   = 3'd1;
    localparam logic [2:0] STEP_UNMUTE = 3'd2;
    localparam logic [2:0] STEP_LOCK   = 3'd3;
    localparam logic [2:0] STEP_GAIN   = 3'd4;
    localparam logic [2:0] STEP_TAPS   = 3'd5;
    localparam logic [2:0] STEP_TRACK  = 3'd6;

    localparam int TRIM_UPDATES  = 96;
    localparam int TRIM_TIMEOUT  = 512;
    localparam int UNMUTE_WORDS  = 64;
    localparam int LOCK_TIMEOUT  = 2048;
    localparam int GAIN_WORDS    = 512;
    localparam int GAIN_TIMEOUT  = 1024;
    localparam int TAPS_WORDS    = 1024;
    localparam int TAPS_TIMEOUT  = 2048;

    // fault flag bits
    localparam int FAULT_TRIM_TIMEOUT = 6;
    localparam int FAULT_LOCK_TIMEOUT = 7;
    localparam int FAULT_GAIN_RAIL    = 8;
    localparam int FAULT_TAP_RAIL     = 9;
    localparam int FAULT_LOOP_TIMEOUT = 10;
    localparam int FAULT_TRACK_RAIL   = 11;

    // reset synchroniser
    logic [1:0] release_sync;

    always_ff @(posedge ck8 or negedge por_n) begin
        if (!por_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_n = release_sync[1];

    // step, words in the step and the step's own events
    logic [11:0] words;
    logic [10:0] events;
    logic [11:0] raised;
    logic        leave;
    logic [2:0]  next_step;

    always_comb begin
        raised    = '0;
        leave     = 1'b0;
        next_step = step;
        case (step)
            STEP_RESET: begin
                leave     = 1'b1;
                next_step = STEP_TRIM;
            end
            STEP_TRIM: begin
                next_step = STEP_UNMUTE;
                if (trim_update && events == 11'(TRIM_UPDATES - 1)) begin
                    leave       = 1'b1;
                    raised[5:0] = trim_rail;
                end else if (words == 12'(TRIM_TIMEOUT - 1)) begin
                    leave                      = 1'b1;
                    raised[5:0]                = trim_rail;
                    raised[FAULT_TRIM_TIMEOUT] = 1'b1;
                end
            end
            STEP_UNMUTE: begin
                next_step = STEP_LOCK;
                leave     = words == 12'(UNMUTE_WORDS - 1);
            end
            STEP_LOCK: begin
                next_step = STEP_GAIN;
                if (locked) begin
                    leave = 1'b1;
                end else if (words == 12'(LOCK_TIMEOUT - 1)) begin
                    leave                      = 1'b1;
                    raised[FAULT_LOCK_TIMEOUT] = 1'b1;
                end
            end
            STEP_GAIN: begin
                next_step = STEP_TAPS;
                if (lms_live && events == 11'(GAIN_WORDS - 1)) begin
                    leave                   = 1'b1;
                    raised[FAULT_GAIN_RAIL] = gain_rail;
                end else if (words == 12'(GAIN_TIMEOUT - 1)) begin
                    leave                      = 1'b1;
                    raised[FAULT_GAIN_RAIL]    = gain_rail;
                    raised[FAULT_LOOP_TIMEOUT] = 1'b1;
                end
            end
            STEP_TAPS: begin
                next_step = STEP_TRACK;
                if (lms_live && events == 11'(TAPS_WORDS - 1)) begin
                    leave                  = 1'b1;
                    raised[FAULT_TAP_RAIL] = tap_rail;
                end else if (words == 12'(TAPS_TIMEOUT - 1)) begin
                    leave                      = 1'b1;
                    raised[FAULT_TAP_RAIL]     = tap_rail;
                    raised[FAULT_LOOP_TIMEOUT] = 1'b1;
                end
            end
            default: begin
                raised[FAULT_TRACK_RAIL] = code_rail;
            end
        endcase
    end

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            step   <= STEP_RESET;
            words  <= '0;
            events <= '0;
        end else if (leave) begin
            step   <= next_step;
            words  <= '0;
            events <= '0;
        end else begin
            if (step != STEP_TRACK) words <= words + 12'd1;
            if ((step == STEP_TRIM && trim_update) ||
                ((step == STEP_GAIN || step == STEP_TAPS) && lms_live))
                events <= events + 11'd1;
        end
    end

    // sticky fault flags, cleared by writing ones
    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) faults <= '0;
        else        faults <= (faults & ~fault_clear) | raised;
    end

    // loops of each step
    assign mute     = step == STEP_RESET || step == STEP_TRIM;
    assign trim_run = step == STEP_TRIM;
    assign cdr_run  = step >= STEP_LOCK;
    assign gain_run = step >= STEP_GAIN;
    assign taps_run = step >= STEP_TAPS;
    assign tracking = step == STEP_TRACK;

endmodule
