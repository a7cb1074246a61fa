// Reset test: counts output bits of rx_logic that are unknown or floating after reset
`timescale 1ps / 1ps

module reset_test;

    logic        ck4 = 1'b0;
    logic        ck8 = 1'b0;
    logic        por_n = 1'b0;
    logic [7:0]  qd, qe, qr;
    logic [7:0]  reg_addr = 8'h00;
    logic [31:0] reg_wdata = 32'h0;
    logic        reg_write = 1'b0;

    logic [31:0] reg_rdata;
    logic        mute, t1s, t2s, t3s, pdsi, pdsq, pesi, pesq, prsi, prsq, rswap, locked, fault;
    logic [14:0] g, t1c, t2c, t3c;
    logic [6:0]  ode, odo, ore, oro, oee, oeo;
    logic [15:0] pdc, pec, prc, prbs_pattern;
    logic [2:0]  step;

    rx_logic dut (.*);

    // ck8 rises with every second rising edge of ck4, as rx_clkdiv makes them
    always #2500 ck4 = ~ck4;
    always @(posedge ck4) ck8 <= ~ck8;

    // bytes change on ck4 falling, from a fixed-seed generator
    int unsigned seed = 32'd12345;

    always @(negedge ck4) begin
        qd <= 8'($urandom(seed));
        qe <= 8'($urandom);
        qr <= 8'($urandom);
    end

    logic [228:0] outputs;

    assign outputs = {reg_rdata, mute, g, t1s, t1c, t2s, t2c, t3s, t3c, ode, odo, ore, oro, oee,
                      oeo, pdc, pdsi, pdsq, pec, pesi, pesq, prc, prsi, prsq, rswap, step, locked,
                      fault, prbs_pattern};

    function automatic int unknown(input logic [228:0] value);
        unknown = 0;
        for (int i = 0; i < $bits(value); i++)
            if ($isunknown(value[i])) unknown++;
    endfunction

    int during, after_release, later, address_unknown;

    initial begin
        qd = 8'h00;
        qe = 8'h00;
        qr = 8'h00;

        // held in reset with the clocks running
        repeat (4) @(negedge ck8);
        during = unknown(outputs);
        por_n = 1'b1;

        // four words after release, then after every register has been read once
        repeat (4) @(negedge ck8);
        after_release = unknown(outputs);
        address_unknown = 0;
        for (int address = 0; address < 256; address++) begin
            reg_addr = 8'(address);
            @(negedge ck8);
            address_unknown += unknown({197'd0, reg_rdata});
        end
        repeat (64) @(negedge ck8);
        later = unknown(outputs);

        $display("unknown_during_reset = %0d", during);
        $display("unknown_after_release = %0d", after_release);
        $display("unknown_register_bits = %0d", address_unknown);
        $display("unknown_later = %0d", later);
        $display("unknown_output_bits = %0d", during + after_release + address_unknown + later);
        $finish;
    end

endmodule
