// Register block on a synchronous port, read data one word clock after the address
`timescale 1ns / 1ps

module rx_regs (
    input  logic              ck8,
    input  logic              rst_n,
    input  logic [7:0]        reg_addr,
    input  logic [31:0]       reg_wdata,
    input  logic              reg_write,
    output logic [31:0]       reg_rdata,

    // control
    output logic              cdr_enable,
    output logic              gain_enable,
    output logic              taps_enable,
    output logic              offsets_enable,
    output logic              freeze,
    output logic [1:0]        prbs_order,
    output logic              scan_enable,
    output logic              scan_start,
    output logic              prbs_clear,
    output logic [11:0]       fault_clear,
    output logic [5:0]        dlev,
    output logic [11:0]       gain_limit,
    output logic [11:0]       tap_limit,
    output logic [11:0]       offset_limit,
    output logic [1:0]        track_shift,
    output logic [7:0]        trim_window,
    output logic [11:0]       frame_words,
    output logic [11:0]       cdr_kp,
    output logic [7:0]        cdr_ki,
    output logic signed [5:0] scan_phase,
    output logic signed [6:0] scan_threshold,
    output logic              scan_half,
    output logic [31:0]       scan_bits,

    // status and codes
    input  logic [2:0]        step,
    input  logic              locked,
    input  logic              frame_positive,
    input  logic [11:0]       faults,
    input  logic [3:0]        gain,
    input  logic [2:0][4:0]   taps,
    input  logic [5:0][6:0]   trims,
    input  logic [1:0][6:0]   error_codes,
    input  logic [5:0]        pi_data,
    input  logic [5:0]        pi_edge,
    input  logic [5:0]        pi_error,
    input  logic [15:0]       integral,
    input  logic              prbs_locked,
    input  logic [31:0]       prbs_errors,
    input  logic [31:0]       prbs_words,
    input  logic              scan_active,
    input  logic              scan_busy,
    input  logic              scan_done,
    input  logic [5:0]        scan_offset,
    input  logic              rswap,
    input  logic [31:0]       scan_mismatches,
    input  logic [31:0]       scan_counted,
    input  logic [31:0]       scan_ones
);

    localparam logic [7:0] ID             = 8'h00;
    localparam logic [7:0] CONTROL        = 8'h01;
    localparam logic [7:0] COMMAND        = 8'h02;
    localparam logic [7:0] STATUS         = 8'h03;
    localparam logic [7:0] FAULTS         = 8'h04;
    localparam logic [7:0] GAIN           = 8'h08;
    localparam logic [7:0] TAPS           = 8'h09;
    localparam logic [7:0] TRIM_DATA      = 8'h0A;
    localparam logic [7:0] TRIM_ERROR     = 8'h0B;
    localparam logic [7:0] TRIM_EDGE      = 8'h0C;
    localparam logic [7:0] ERROR_CODES    = 8'h0D;
    localparam logic [7:0] PI             = 8'h0E;
    localparam logic [7:0] CDR_INTEGRAL   = 8'h0F;
    localparam logic [7:0] DLEV           = 8'h10;
    localparam logic [7:0] GAIN_LIMIT     = 8'h11;
    localparam logic [7:0] TAP_LIMIT      = 8'h12;
    localparam logic [7:0] OFFSET_LIMIT   = 8'h13;
    localparam logic [7:0] TRACK_SHIFT    = 8'h14;
    localparam logic [7:0] TRIM_WINDOW    = 8'h15;
    localparam logic [7:0] FRAME_WORDS    = 8'h16;
    localparam logic [7:0] CDR_GAINS      = 8'h17;
    localparam logic [7:0] PRBS_ERRORS    = 8'h18;
    localparam logic [7:0] PRBS_WORDS     = 8'h19;
    localparam logic [7:0] SCAN_POINT     = 8'h1A;
    localparam logic [7:0] SCAN_BITS      = 8'h1B;
    localparam logic [7:0] SCAN_MISMATCH  = 8'h1C;
    localparam logic [7:0] SCAN_COUNTED   = 8'h1D;
    localparam logic [7:0] SCAN_STATE     = 8'h1E;
    localparam logic [7:0] SCAN_ONES      = 8'h1F;

    // "NIPE" in ASCII
    localparam logic [31:0] ID_VALUE = 32'h4E49_5045;

    logic writing_control, writing_command, writing_faults;

    assign writing_control = reg_write && reg_addr == CONTROL;
    assign writing_command = reg_write && reg_addr == COMMAND;
    assign writing_faults  = reg_write && reg_addr == FAULTS;

    // writable registers
    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            cdr_enable     <= 1'b1;
            gain_enable    <= 1'b1;
            taps_enable    <= 1'b1;
            offsets_enable <= 1'b1;
            freeze         <= 1'b0;
            prbs_order     <= 2'd0;
            scan_enable    <= 1'b0;
            dlev           <= 6'd32;
            gain_limit     <= 12'd32;
            tap_limit      <= 12'd32;
            offset_limit   <= 12'd512;
            track_shift    <= 2'd2;
            trim_window    <= 8'h32;
            frame_words    <= 12'd256;
            cdr_kp         <= 12'd1024;
            cdr_ki         <= 8'd2;
            scan_phase     <= '0;
            scan_threshold <= '0;
            scan_half      <= 1'b0;
            scan_bits      <= 32'd20000;
        end else if (reg_write) begin
            case (reg_addr)
                CONTROL: begin
                    cdr_enable     <= reg_wdata[0];
                    gain_enable    <= reg_wdata[1];
                    taps_enable    <= reg_wdata[2];
                    offsets_enable <= reg_wdata[3];
                    freeze         <= reg_wdata[4];
                    prbs_order     <= reg_wdata[9:8];
                    scan_enable    <= reg_wdata[12];
                end
                DLEV:         dlev         <= reg_wdata[5:0];
                GAIN_LIMIT:   gain_limit   <= reg_wdata[11:0];
                TAP_LIMIT:    tap_limit    <= reg_wdata[11:0];
                OFFSET_LIMIT: offset_limit <= reg_wdata[11:0];
                TRACK_SHIFT:  track_shift  <= reg_wdata[1:0];
                TRIM_WINDOW:  trim_window  <= reg_wdata[7:0];
                FRAME_WORDS:  frame_words  <= reg_wdata[11:0];
                CDR_GAINS: begin
                    cdr_kp <= reg_wdata[11:0];
                    cdr_ki <= reg_wdata[23:16];
                end
                SCAN_POINT: begin
                    scan_phase     <= reg_wdata[5:0];
                    scan_threshold <= reg_wdata[14:8];
                    scan_half      <= reg_wdata[16];
                end
                SCAN_BITS: scan_bits <= reg_wdata;
                default: ;
            endcase
        end
    end

    // commands and fault clears last one word
    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            scan_start  <= 1'b0;
            prbs_clear  <= 1'b0;
            fault_clear <= '0;
        end else begin
            scan_start  <= writing_command && reg_wdata[0];
            prbs_clear  <= writing_command && reg_wdata[1];
            fault_clear <= writing_faults ? reg_wdata[11:0] : 12'd0;
        end
    end

    // read back, registered
    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ID:            reg_rdata <= ID_VALUE;
                CONTROL:       reg_rdata <= {19'd0, scan_enable, 2'd0, prbs_order, 3'd0, freeze,
                                             offsets_enable, taps_enable, gain_enable, cdr_enable};
                STATUS:        reg_rdata <= {21'd0, frame_positive, |faults, scan_active, scan_done,
                                             scan_busy, prbs_locked, locked, 1'b0, step};
                FAULTS:        reg_rdata <= {20'd0, faults};
                GAIN:          reg_rdata <= {28'd0, gain};
                TAPS:          reg_rdata <= {11'd0, taps[2], 3'd0, taps[1], 3'd0, taps[0]};
                TRIM_DATA:     reg_rdata <= {17'd0, trims[1], 1'b0, trims[0]};
                TRIM_ERROR:    reg_rdata <= {17'd0, trims[3], 1'b0, trims[2]};
                TRIM_EDGE:     reg_rdata <= {17'd0, trims[5], 1'b0, trims[4]};
                ERROR_CODES:   reg_rdata <= {17'd0, error_codes[1], 1'b0, error_codes[0]};
                PI:            reg_rdata <= {10'd0, pi_error, 2'd0, pi_edge, 2'd0, pi_data};
                CDR_INTEGRAL:  reg_rdata <= {{16{integral[15]}}, integral};
                DLEV:          reg_rdata <= {26'd0, dlev};
                GAIN_LIMIT:    reg_rdata <= {20'd0, gain_limit};
                TAP_LIMIT:     reg_rdata <= {20'd0, tap_limit};
                OFFSET_LIMIT:  reg_rdata <= {20'd0, offset_limit};
                TRACK_SHIFT:   reg_rdata <= {30'd0, track_shift};
                TRIM_WINDOW:   reg_rdata <= {24'd0, trim_window};
                FRAME_WORDS:   reg_rdata <= {20'd0, frame_words};
                CDR_GAINS:     reg_rdata <= {8'd0, cdr_ki, 4'd0, cdr_kp};
                PRBS_ERRORS:   reg_rdata <= prbs_errors;
                PRBS_WORDS:    reg_rdata <= prbs_words;
                SCAN_POINT:    reg_rdata <= {15'd0, scan_half, 1'b0, scan_threshold, 2'd0, scan_phase};
                SCAN_BITS:     reg_rdata <= scan_bits;
                SCAN_MISMATCH: reg_rdata <= scan_mismatches;
                SCAN_COUNTED:  reg_rdata <= scan_counted;
                SCAN_STATE:    reg_rdata <= {23'd0, rswap, 2'd0, scan_offset};
                SCAN_ONES:     reg_rdata <= scan_ones;
                default:       reg_rdata <= 32'd0;
            endcase
        end
    end

endmodule
