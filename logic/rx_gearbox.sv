// Byte capture on ck4 and pairing into 16-bit words on ck8
`timescale 1ns / 1ps

module rx_gearbox (
    input  logic        ck4,
    input  logic        ck8,
    input  logic [7:0]  qd,
    input  logic [7:0]  qe,
    input  logic [7:0]  qr,
    output logic [15:0] word_data,
    output logic [15:0] word_edge,
    output logic [15:0] word_error
);

    logic [7:0] data_late, edge_late, error_late;
    logic [7:0] data_early, edge_early, error_early;

    // The bytes are launched on ck4 falling, so rising ck4 sits half a period after them.
    always_ff @(posedge ck4) begin
        data_late   <= qd;
        edge_late   <= qe;
        error_late  <= qr;
        data_early  <= data_late;
        edge_early  <= edge_late;
        error_early <= error_late;
    end

    // ck8 rises with every second ck4 edge, so it pairs the two loads captured before it
    always_ff @(posedge ck8) begin
        word_data  <= {data_late, data_early};
        word_edge  <= {edge_late, edge_early};
        word_error <= {error_late, error_early};
    end

endmodule
