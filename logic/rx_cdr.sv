// Bang-bang CDR: phase detector on the word's data and edge bits, proportional and integral paths
//
// Each transition votes early or late by whether its edge sample agrees with the bit before
// or the bit after, and the word casts one vote, the sign of the sum. The vote moves a phase
// accumulator through the proportional gain and an integral register that carries the
// frequency offset, and the PI code steps by one whenever the accumulator passes a whole code.
// Lock is judged over windows of 64 words on balanced early and late counts and on the phase's
// residual after the integral path's prediction, which stays near zero at any frequency offset.
`timescale 1ns / 1ps

module rx_cdr (
    input  logic               ck8,
    input  logic               rst_n,
    input  logic               word_valid,
    input  logic               run,
    input  logic [15:0]        data,
    input  logic [15:0]        edges,
    input  logic               data_before,
    input  logic [11:0]        kp,
    input  logic [7:0]         ki,
    output logic [5:0]         pi_code,
    output logic signed [15:0] integral,
    output logic               locked
);

    localparam int FRACTION = 12;
    localparam logic signed [16:0] ONE = 17'sd1 <<< FRACTION;
    localparam int LOCK_WORDS = 64;
    localparam logic signed [19:0] LOCK_RESIDUAL = 20'sd8192;
    localparam logic [10:0] LOCK_TRANSITIONS = 11'd64;

    function automatic logic [4:0] ones(input logic [15:0] bits);
        ones = 5'($countones(bits));
    endfunction

    // phase detector
    logic [15:0] moved;
    logic [4:0]  early, late;
    logic signed [1:0] vote;

    assign moved = data ^ {data[14:0], data_before};
    assign early = ones(moved & ~(edges ^ {data[14:0], data_before}));
    assign late  = ones(moved & ~(edges ^ data));
    assign vote  = !(word_valid && run) ? 2'sd0 :
                   early > late ? 2'sd1 : late > early ? -2'sd1 : 2'sd0;

    // loop filter
    logic signed [15:0] phase;
    logic signed [16:0] integral_sum;
    logic signed [15:0] integral_next;
    logic signed [17:0] phase_sum;
    logic signed [15:0] phase_next;
    logic signed [1:0]  code_step;

    always_comb begin
        integral_sum = 17'(integral) + 17'(vote) * $signed({9'd0, ki});
        if (integral_sum > ONE - 1)       integral_next = 16'(ONE - 1);
        else if (integral_sum < 1 - ONE)  integral_next = 16'(1 - ONE);
        else                              integral_next = integral_sum[15:0];

        phase_sum = 18'(phase) + 18'(vote) * $signed({6'd0, kp}) + 18'(integral_next);
        code_step = 2'sd0;
        if (phase_sum >= 18'(ONE)) begin
            code_step = 2'sd1;
            phase_sum = phase_sum - 18'(ONE);
        end else if (phase_sum <= -18'(ONE)) begin
            code_step = -2'sd1;
            phase_sum = phase_sum + 18'(ONE);
        end
        // at most one code a word
        if (phase_sum > 18'(ONE - 1))       phase_next = 16'(ONE - 1);
        else if (phase_sum < 18'(1 - ONE))  phase_next = 16'(1 - ONE);
        else                                phase_next = phase_sum[15:0];
    end

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            pi_code  <= '0;
            phase    <= '0;
            integral <= '0;
        end else if (word_valid && run) begin
            pi_code  <= pi_code + 6'(code_step);
            phase    <= phase_next;
            integral <= integral_next;
        end
    end

    // lock detector
    logic [5:0]         window;
    logic signed [19:0] residual, residual_next;
    logic               residual_high;
    logic [10:0]        early_count, late_count;
    logic [10:0]        early_next, late_next;
    logic [11:0]        imbalance;

    always_comb begin
        // phase moved this word less what the integral path predicted
        residual_next = residual + 20'(code_step) * 20'(ONE) + 20'(phase_next) - 20'(phase)
                        - 20'(integral_next);
        if (residual_next > 20'sd262143)       residual_next = 20'sd262143;
        else if (residual_next < -20'sd262143) residual_next = -20'sd262143;
        early_next = early_count + 11'(early);
        late_next  = late_count + 11'(late);
        imbalance  = early_next > late_next ? 12'(early_next - late_next) : 12'(late_next - early_next);
    end

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            window        <= '0;
            residual      <= '0;
            residual_high <= 1'b0;
            early_count   <= '0;
            late_count    <= '0;
            locked        <= 1'b0;
        end else if (!run) begin
            window        <= '0;
            residual      <= '0;
            residual_high <= 1'b0;
            early_count   <= '0;
            late_count    <= '0;
            locked        <= 1'b0;
        end else if (word_valid) begin
            if (window == 6'(LOCK_WORDS - 1)) begin
                locked <= !residual_high &&
                          residual_next <= LOCK_RESIDUAL && residual_next >= -LOCK_RESIDUAL &&
                          early_next + late_next >= LOCK_TRANSITIONS &&
                          {imbalance, 2'b00} <= 14'(early_next + late_next);
                window        <= '0;
                residual      <= '0;
                residual_high <= 1'b0;
                early_count   <= '0;
                late_count    <= '0;
            end else begin
                window        <= window + 6'd1;
                residual      <= residual_next;
                residual_high <= residual_high || residual_next > LOCK_RESIDUAL ||
                                 residual_next < -LOCK_RESIDUAL;
                early_count   <= early_next;
                late_count    <= late_next;
            end
        end
    end

endmodule
