// Codes to the lane's wires: unit-weighted cells, one step a word, signs only at zero weight
`timescale 1ns / 1ps

module rx_wires (
    input  logic             ck8,
    input  logic             rst_n,
    input  logic [3:0]       gain,
    input  logic [2:0][4:0]  taps,
    input  logic [5:0][6:0]  trims,
    input  logic [5:0]       pi_data,
    input  logic [5:0]       pi_edge,
    input  logic [5:0]       pi_error,
    input  logic             mute_in,
    input  logic             rswap_in,
    output logic             mute,
    output logic             rswap,
    output logic [14:0]      g,
    output logic             t1s,
    output logic [14:0]      t1c,
    output logic             t2s,
    output logic [14:0]      t2c,
    output logic             t3s,
    output logic [14:0]      t3c,
    output logic [6:0]       ode,
    output logic [6:0]       odo,
    output logic [6:0]       ore,
    output logic [6:0]       oro,
    output logic [6:0]       oee,
    output logic [6:0]       oeo,
    output logic [15:0]      pdc,
    output logic             pdsi,
    output logic             pdsq,
    output logic [15:0]      pec,
    output logic             pesi,
    output logic             pesq,
    output logic [15:0]      prc,
    output logic             prsi,
    output logic             prsq
);

    function automatic logic [14:0] thermometer15(input logic [3:0] count);
        thermometer15 = 15'((16'd1 << count) - 16'd1);
    endfunction

    // n = 16 q + k: k cells on Q in even quadrants and 16 - k in odd ones; I is negative in
    // quadrants 1 and 2 and Q in quadrants 2 and 3
    function automatic logic [17:0] pi_wires(input logic [5:0] code);
        logic [4:0] on_q;
        on_q = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};
        pi_wires[15:0] = 16'((17'd1 << on_q) - 17'd1);
        pi_wires[16] = code[5] ^ code[4];
        pi_wires[17] = code[5];
    endfunction

    function automatic logic [5:0] toward(input logic [5:0] now, input logic [5:0] target);
        logic [5:0] ahead;
        ahead = target - now;
        if (ahead == 6'd0)  toward = now;
        else if (ahead[5])  toward = now - 6'd1;
        else                toward = now + 6'd1;
    endfunction

    function automatic logic [6:0] sign_magnitude(input logic [6:0] code);
        sign_magnitude = code[6] ? {1'b1, 6'(-code)} : code;
    endfunction

    // Every wire is a flop of its own, so a code step toggles its wires without decoding glitches.
    logic [3:0]      gain_now, gain_next;
    logic [2:0]      tap_sign, sign_next;
    logic [2:0][3:0] tap_size, size_next;
    logic [5:0]      pd_now, pe_now, pr_now;
    logic [5:0]      pd_next, pe_next, pr_next;

    always_comb begin
        gain_next = gain_now;
        if (gain > gain_now)      gain_next = gain_now + 4'd1;
        else if (gain < gain_now) gain_next = gain_now - 4'd1;
    end

    always_comb pd_next = toward(pd_now, pi_data);
    always_comb pe_next = toward(pe_now, pi_edge);
    always_comb pr_next = toward(pr_now, pi_error);

    for (genvar k = 0; k < 3; k++) begin : tap_cells
        logic       want_negative;
        logic [3:0] want_size;

        assign want_negative = taps[k][4];
        assign want_size     = taps[k][4] ? 4'(-taps[k]) : taps[k][3:0];

        always_comb begin
            sign_next[k] = tap_sign[k];
            size_next[k] = tap_size[k];
            if (tap_size[k] == 4'd0) begin
                if (want_size != 4'd0) begin
                    if (tap_sign[k] != want_negative) sign_next[k] = want_negative;
                    else                              size_next[k] = 4'd1;
                end
            end else if (want_size == 4'd0 || tap_sign[k] != want_negative ||
                         want_size < tap_size[k]) begin
                size_next[k] = tap_size[k] - 4'd1;
            end else if (want_size > tap_size[k]) begin
                size_next[k] = tap_size[k] + 4'd1;
            end
        end
    end

    always_ff @(posedge ck8 or negedge rst_n) begin
        if (!rst_n) begin
            gain_now <= 4'd8;
            tap_sign <= '0;
            tap_size <= '0;
            pd_now   <= '0;
            pe_now   <= 6'd16;
            pr_now   <= '0;
            g        <= thermometer15(4'd8);
            t1s      <= 1'b0;
            t1c      <= '0;
            t2s      <= 1'b0;
            t2c      <= '0;
            t3s      <= 1'b0;
            t3c      <= '0;
            {pdsq, pdsi, pdc} <= pi_wires(6'd0);
            {pesq, pesi, pec} <= pi_wires(6'd16);
            {prsq, prsi, prc} <= pi_wires(6'd0);
            mute     <= 1'b1;
            rswap    <= 1'b0;
            ode      <= '0;
            odo      <= '0;
            ore      <= '0;
            oro      <= '0;
            oee      <= '0;
            oeo      <= '0;
        end else begin
            gain_now <= gain_next;
            tap_sign <= sign_next;
            tap_size <= size_next;
            pd_now   <= pd_next;
            pe_now   <= pe_next;
            pr_now   <= pr_next;
            g        <= thermometer15(gain_next);
            t1s      <= sign_next[0];
            t1c      <= thermometer15(size_next[0]);
            t2s      <= sign_next[1];
            t2c      <= thermometer15(size_next[1]);
            t3s      <= sign_next[2];
            t3c      <= thermometer15(size_next[2]);
            {pdsq, pdsi, pdc} <= pi_wires(pd_next);
            {pesq, pesi, pec} <= pi_wires(pe_next);
            {prsq, prsi, prc} <= pi_wires(pr_next);
            mute     <= mute_in;
            rswap    <= rswap_in;
            ode      <= sign_magnitude(trims[0]);
            odo      <= sign_magnitude(trims[1]);
            ore      <= sign_magnitude(trims[2]);
            oro      <= sign_magnitude(trims[3]);
            oee      <= sign_magnitude(trims[4]);
            oeo      <= sign_magnitude(trims[5]);
        end
    end

endmodule
