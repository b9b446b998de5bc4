// -----------------------------------------------------------------------------
// seq_reset.sv  unknown sequencer outputs from reset on, in Icarus
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset;
    localparam real TCK    = 625.0;
    localparam int  CYCLE  = 6 * 64;             // half ticks in a 120 us cycle

    logic       clk = 1'b0;
    logic       rst_n;                           // unknown at power-up
    logic       test;
    logic [2:0] ts;
    logic [23:0] outputs;
    int         unknown = 0, edges = 0;

    ppp_seq dut (
        .clk(clk), .rst_n(rst_n), .test(test), .ts(ts),
        .sync(outputs[23]), .pho(outputs[22]), .phd(outputs[21]),
        .in_a(outputs[20]), .fbk_a(outputs[19]), .azi_a(outputs[18]), .azf_a(outputs[17]),
        .amp_a(outputs[16]), .sht_a(outputs[15]), .nul_a(outputs[14]),
        .in_b(outputs[13]), .fbk_b(outputs[12]), .azi_b(outputs[11]), .azf_b(outputs[10]),
        .amp_b(outputs[9]), .sht_b(outputs[8]), .nul_b(outputs[7]),
        .in_c(outputs[6]), .fbk_c(outputs[5]), .azi_c(outputs[4]), .azf_c(outputs[3]),
        .amp_c(outputs[2]), .sht_c(outputs[1]), .nul_c(outputs[0])
    );

    always #(TCK / 2) clk = ~clk;

    // every output bit that is x or z, 1 ns after each edge once RST_N has been asserted
    bit counting = 1'b0;
    always @(clk) if (counting) begin
        #1;
        edges++;
        for (int k = 0; k < 24; k++)
            if ($isunknown(outputs[k])) unknown++;
    end

    // The tester drives TEST and TS from before the release of RST_N. While RST_N is low they
    // may still float or be unknown, and the outputs must not care.
    initial begin
        test = 1'bz;
        ts   = 3'bzzz;
        #(1.1 * TCK);
        rst_n    = 1'b0;
        counting = 1'b1;
        #(2 * TCK);
        test = 1'bx;
        ts   = 3'bxxx;
        #(2 * TCK);
        test = 1'b0;
        ts   = 3'd0;
        #(1.2 * TCK);
        rst_n = 1'b1;

        // two cycles after the release, then a held state and a second reset
        #(2 * CYCLE * TCK / 2 + 5 * TCK);
        test = 1'b1;
        ts   = 3'd4;
        #(40 * TCK);
        test = 1'b0;
        #(30.3 * TCK);
        rst_n = 1'b0;
        #(3 * TCK);
        rst_n = 1'b1;
        #(CYCLE * TCK / 2);

        if (edges < 3 * CYCLE) $fatal(1, "seq_reset: only %0d edges checked", edges);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
