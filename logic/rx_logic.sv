// Adaptation and control logic of the Nipe receive lane
//
// Bytes from the three deserialisers are paired into 16-bit words, and everything after the
// gearbox runs on the word clock ck8. The sequencer brings the lane up step by step, the LMS
// engine and the CDR adapt the codes, and rx_wires turns the codes into the lane's wires.
// The register port reads every code back and drives the PRBS checker and the eye scanner.
`timescale 1ns / 1ps

module rx_logic (
    input  logic        ck4,
    input  logic        ck8,
    input  logic        por_n,
    input  logic [7:0]  qd,
    input  logic [7:0]  qe,
    input  logic [7:0]  qr,

    // register port
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,

    // lane code pins
    output logic        mute,
    output logic [14:0] g,
    output logic        t1s,
    output logic [14:0] t1c,
    output logic        t2s,
    output logic [14:0] t2c,
    output logic        t3s,
    output logic [14:0] t3c,
    output logic [6:0]  ode,
    output logic [6:0]  odo,
    output logic [6:0]  ore,
    output logic [6:0]  oro,
    output logic [6:0]  oee,
    output logic [6:0]  oeo,
    output logic [15:0] pdc,
    output logic        pdsi,
    output logic        pdsq,
    output logic [15:0] pec,
    output logic        pesi,
    output logic        pesq,
    output logic [15:0] prc,
    output logic        prsi,
    output logic        prsq,
    output logic        rswap,

    // status
    output logic [2:0]  step,
    output logic        locked,
    output logic        fault,
    output logic [15:0] prbs_pattern
);

    localparam logic [1:0] VALID_DELAY = 2'd3;

    // words
    logic [15:0] word_data, word_edge, word_error;

    rx_gearbox gearbox (
        .ck4       (ck4),
        .ck8       (ck8),
        .qd        (qd),
        .qe        (qe),
        .qr        (qr),
        .word_data (word_data),
        .word_edge (word_edge),
        .word_error(word_error)
    );

    // The gearbox is not reset, so its first words after reset are not used.
    logic       rst_n;
    logic [1:0] valid_count;
    logic       word_valid;
    logic [2:0] data_before;

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            valid_count <= '0;
            data_before <= '0;
        end else begin
            if (valid_count != VALID_DELAY) valid_count <= valid_count + 2'd1;
            data_before <= word_data[15:13];
        end
    end

    assign word_valid = valid_count == VALID_DELAY;

    // registers
    logic              cdr_enable, gain_enable, taps_enable, offsets_enable, freeze_bit;
    logic [1:0]        prbs_order;
    logic              scan_enable, scan_start, prbs_clear;
    logic [11:0]       fault_clear, faults;
    logic [5:0]        dlev;
    logic [11:0]       gain_limit, tap_limit, offset_limit, frame_words, cdr_kp;
    logic [1:0]        track_shift;
    logic [7:0]        trim_window;
    logic [7:0]        cdr_ki;
    logic signed [5:0] scan_phase;
    logic signed [6:0] scan_threshold;
    logic              scan_half;
    logic [31:0]       scan_bits;

    // sequencer
    logic mute_step, trim_run, cdr_run, gain_run, taps_run, tracking;
    logic trim_update, live;
    logic [5:0] trim_rail;
    logic gain_rail, tap_rail, code_rail;

    rx_sequencer sequencer (
        .ck8        (ck8),
        .por_n      (por_n),
        .locked     (locked),
        .trim_update(trim_update),
        .lms_live   (live),
        .trim_rail  (trim_rail),
        .gain_rail  (gain_rail),
        .tap_rail   (tap_rail),
        .code_rail  (code_rail),
        .fault_clear(fault_clear),
        .rst_n      (rst_n),
        .step       (step),
        .mute       (mute_step),
        .trim_run   (trim_run),
        .cdr_run    (cdr_run),
        .gain_run   (gain_run),
        .taps_run   (taps_run),
        .tracking   (tracking),
        .faults     (faults)
    );

    assign fault = |faults;

    // eye scanner
    logic              scan_active, scan_override, scan_rswap, scan_busy, scan_done;
    logic signed [5:0] scan_offset;
    logic signed [6:0] point_threshold;
    logic              point_half;
    logic [31:0]       scan_mismatches, scan_counted, scan_ones;

    rx_scan scan (
        .ck8            (ck8),
        .rst_n          (rst_n),
        .word_valid     (word_valid),
        .data           (word_data),
        .error          (word_error),
        .enable         (scan_enable),
        .start          (scan_start),
        .phase          (scan_phase),
        .threshold      (scan_threshold),
        .half           (scan_half),
        .bits           (scan_bits),
        .active         (scan_active),
        .override       (scan_override),
        .offset         (scan_offset),
        .point_threshold(point_threshold),
        .point_half     (point_half),
        .rswap          (scan_rswap),
        .busy           (scan_busy),
        .done           (scan_done),
        .mismatches     (scan_mismatches),
        .counted        (scan_counted),
        .ones_counted   (scan_ones)
    );

    // LMS engine
    logic [3:0]      gain;
    logic [2:0][4:0] taps;
    logic [5:0][6:0] trims;
    logic [1:0][6:0] lms_error_codes;
    logic            frame_positive;

    rx_lms lms (
        .ck8           (ck8),
        .rst_n         (rst_n),
        .word_valid    (word_valid),
        .data          (word_data),
        .error         (word_error),
        .edges         (word_edge),
        .data_before   (data_before),
        .trim_run      (trim_run),
        .thresholds_on (!mute_step),
        .gain_run      (gain_run),
        .taps_run      (taps_run),
        .tracking      (tracking),
        .gain_enable   (gain_enable),
        .taps_enable   (taps_enable),
        .offsets_enable(offsets_enable),
        .freeze        (freeze_bit || scan_active),
        .dlev          (dlev),
        .gain_limit    (gain_limit),
        .tap_limit     (tap_limit),
        .offset_limit  (offset_limit),
        .track_shift   (track_shift),
        .trim_window   (trim_window),
        .frame_words   (frame_words),
        .gain          (gain),
        .taps          (taps),
        .offsets       (trims),
        .error_codes   (lms_error_codes),
        .frame_positive(frame_positive),
        .live          (live),
        .trim_update   (trim_update),
        .trim_rail     (trim_rail),
        .gain_rail     (gain_rail),
        .tap_rail      (tap_rail),
        .code_rail     (code_rail)
    );

    // CDR
    logic [5:0]         pi_data, pi_edge, pi_error;
    logic signed [15:0] integral;

    rx_cdr cdr (
        .ck8        (ck8),
        .rst_n      (rst_n),
        .word_valid (word_valid),
        .run        (cdr_run && cdr_enable),
        .data       (word_data),
        .edges      (word_edge),
        .data_before(data_before[2]),
        .kp         (cdr_kp),
        .ki         (cdr_ki),
        .pi_code    (pi_data),
        .integral   (integral),
        .locked     (locked)
    );

    assign pi_edge  = pi_data + 6'd16;
    assign pi_error = pi_data + 6'(scan_offset);

    // error slicers' whole codes, the scanned one taking the scan threshold
    logic [1:0][6:0] error_codes;
    logic [5:0][6:0] wire_trims;
    logic signed [7:0] scan_code;

    assign scan_code = 8'($signed(trims[2 + point_half])) + 8'(point_threshold);

    always_comb begin
        error_codes = lms_error_codes;
        if (scan_override)
            error_codes[point_half] = scan_code > 8'sd63 ? 7'sd63 :
                                      scan_code < -8'sd63 ? -7'sd63 : scan_code[6:0];
        wire_trims = {trims[5], trims[4], error_codes[1], error_codes[0], trims[1], trims[0]};
    end

    rx_wires wires (
        .ck8     (ck8),
        .rst_n   (rst_n),
        .gain    (gain),
        .taps    (taps),
        .trims   (wire_trims),
        .pi_data (pi_data),
        .pi_edge (pi_edge),
        .pi_error(pi_error),
        .mute_in (mute_step),
        .rswap_in(scan_rswap),
        .mute    (mute),
        .rswap   (rswap),
        .g       (g),
        .t1s     (t1s),
        .t1c     (t1c),
        .t2s     (t2s),
        .t2c     (t2c),
        .t3s     (t3s),
        .t3c     (t3c),
        .ode     (ode),
        .odo     (odo),
        .ore     (ore),
        .oro     (oro),
        .oee     (oee),
        .oeo     (oeo),
        .pdc     (pdc),
        .pdsi    (pdsi),
        .pdsq    (pdsq),
        .pec     (pec),
        .pesi    (pesi),
        .pesq    (pesq),
        .prc     (prc),
        .prsi    (prsi),
        .prsq    (prsq)
    );

    // PRBS
    logic        prbs_locked;
    logic [31:0] prbs_errors, prbs_words;

    rx_prbs prbs (
        .ck8       (ck8),
        .rst_n     (rst_n),
        .word_valid(word_valid),
        .data      (word_data),
        .order     (prbs_order),
        .clear     (prbs_clear),
        .pattern   (prbs_pattern),
        .locked    (prbs_locked),
        .errors    (prbs_errors),
        .words     (prbs_words)
    );

    rx_regs regs (
        .ck8            (ck8),
        .rst_n          (rst_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_write      (reg_write),
        .reg_rdata      (reg_rdata),
        .cdr_enable     (cdr_enable),
        .gain_enable    (gain_enable),
        .taps_enable    (taps_enable),
        .offsets_enable (offsets_enable),
        .freeze         (freeze_bit),
        .prbs_order     (prbs_order),
        .scan_enable    (scan_enable),
        .scan_start     (scan_start),
        .prbs_clear     (prbs_clear),
        .fault_clear    (fault_clear),
        .dlev           (dlev),
        .gain_limit     (gain_limit),
        .tap_limit      (tap_limit),
        .offset_limit   (offset_limit),
        .track_shift    (track_shift),
        .trim_window    (trim_window),
        .frame_words    (frame_words),
        .cdr_kp         (cdr_kp),
        .cdr_ki         (cdr_ki),
        .scan_phase     (scan_phase),
        .scan_threshold (scan_threshold),
        .scan_half      (scan_half),
        .scan_bits      (scan_bits),
        .step           (step),
        .locked         (locked),
        .frame_positive (frame_positive),
        .faults         (faults),
        .gain           (gain),
        .taps           (taps),
        .trims          (trims),
        .error_codes    (error_codes),
        .pi_data        (pi_data),
        .pi_edge        (pi_edge),
        .pi_error       (pi_error),
        .integral       (integral),
        .prbs_locked    (prbs_locked),
        .prbs_errors    (prbs_errors),
        .prbs_words     (prbs_words),
        .scan_active    (scan_active),
        .scan_busy      (scan_busy),
        .scan_done      (scan_done),
        .scan_offset    (scan_offset),
        .rswap          (rswap),
        .scan_mismatches(scan_mismatches),
        .scan_counted   (scan_counted),
        .scan_ones      (scan_ones)
    );

endmodule
