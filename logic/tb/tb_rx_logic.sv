// Testbench top: data clock, a model of rx_clkdiv, byte launch from the bench's words, rx_logic
`timescale 1ps / 1ps

module tb_rx_logic (
    input  logic         por_n,
    input  logic [47:0]  bench_word,
    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    output logic         ck4,
    output logic         ck8,
    output logic [164:0] observed,
    output logic [15:0]  prbs_pattern
);

    // 800 MHz data clock, always running
    logic ck = 1'b0;

    always #625 ck = ~ck;

    // Divider model: por_n clears it at once and it leaves reset on ck through two flops, as
    // rx_clkdiv does. ck4 and ck8 stay low while it is held, so the word clock stops.
    logic [1:0] release_sync;
    logic [2:0] count;
    logic [2:0] count_next;

    always_ff @(posedge ck or negedge por_n) begin
        if (!por_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign count_next = count + 3'd1;

    always_ff @(posedge ck or negedge release_sync[1]) begin
        if (!release_sync[1]) begin
            count <= 3'd0;
            ck4   <= 1'b0;
            ck8   <= 1'b0;
        end else begin
            count <= count_next;
            ck4   <= count_next[1];
            ck8   <= count_next[2] ^ count_next[1];
        end
    end

    // Bytes launched on ck4 falling as rx_deser does: the low byte of the bench's word while
    // ck8 is low and the high byte while it is high. bench_word is {error, edge, data}.
    logic [7:0] qd, qe, qr;

    always_ff @(negedge ck4) begin
        if (!ck8) begin
            qd <= bench_word[7:0];
            qe <= bench_word[23:16];
            qr <= bench_word[39:32];
        end else begin
            qd <= bench_word[15:8];
            qe <= bench_word[31:24];
            qr <= bench_word[47:40];
        end
    end

    logic        mute, t1s, t2s, t3s, pdsi, pdsq, pesi, pesq, prsi, prsq, rswap;
    logic [2:0]  step;
    logic        locked, fault;
    logic [14:0] g, t1c, t2c, t3c;
    logic [6:0]  ode, odo, ore, oro, oee, oeo;
    logic [15:0] pdc, pec, prc;

    rx_logic dut (
        .ck4         (ck4),
        .ck8         (ck8),
        .por_n       (por_n),
        .qd          (qd),
        .qe          (qe),
        .qr          (qr),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_write   (reg_write),
        .reg_rdata   (reg_rdata),
        .mute        (mute),
        .g           (g),
        .t1s         (t1s),
        .t1c         (t1c),
        .t2s         (t2s),
        .t2c         (t2c),
        .t3s         (t3s),
        .t3c         (t3c),
        .ode         (ode),
        .odo         (odo),
        .ore         (ore),
        .oro         (oro),
        .oee         (oee),
        .oeo         (oeo),
        .pdc         (pdc),
        .pdsi        (pdsi),
        .pdsq        (pdsq),
        .pec         (pec),
        .pesi        (pesi),
        .pesq        (pesq),
        .prc         (prc),
        .prsi        (prsi),
        .prsq        (prsq),
        .rswap       (rswap),
        .step        (step),
        .locked      (locked),
        .fault       (fault),
        .prbs_pattern(prbs_pattern)
    );

    // every code pin and the status in one vector, read once a word (FIELDS in logicbench.py)
    assign observed = {
        fault, locked, step,
        rswap, mute,
        prsq, prsi, prc,
        pesq, pesi, pec,
        pdsq, pdsi, pdc,
        oeo, oee, oro, ore, odo, ode,
        t3s, t3c, t2s, t2c, t1s, t1c,
        g
    };

endmodule
