// -----------------------------------------------------------------------------
// ppp_seq_held.sv  held phase vector of every TS value
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ppp_seq_held;
    localparam real TCK = 625.0;
    logic clk = 0, rst_n = 0, test = 0;
    logic [2:0] ts = 0;
    logic [23:0] v;
    ppp_seq_cosim dut (.din({clk, rst_n, test, ts}), .dout(v));
    always #(TCK / 2) clk = ~clk;

    // Each state is entered from the one before and read two steps after the request, when
    // the count has stopped at h60 with the AZ stage in NUL. python/held_vectors.py reads
    // the lines "held TS B23..B0", MSB first.
    initial begin
        #(3.3 * TCK) rst_n = 1;
        #(40 * TCK);
        test = 1;
        for (int n = 1; n <= 8; n++) begin
            ts = n[2:0];           // 1..7, then 0
            #(64 * TCK);
            $display("held %0d %b", ts, v);
        end
        $finish;
    end
endmodule
