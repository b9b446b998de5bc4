// -----------------------------------------------------------------------------
// ppp_seq_cosim.sv  ppp_seq with vector ports for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen orders ports its own way, so two vectors of fixed order carry them
module ppp_seq_cosim (
    input  logic [5:0]  din,
    output logic [23:0] dout
);
    ppp_seq u_seq (
        .clk(din[5]), .rst_n(din[4]), .test(din[3]), .ts(din[2:0]),
        .sync(dout[23]), .pho(dout[22]), .phd(dout[21]),
        .in_a(dout[20]), .fbk_a(dout[19]), .azi_a(dout[18]), .azf_a(dout[17]),
        .amp_a(dout[16]), .sht_a(dout[15]), .nul_a(dout[14]),
        .in_b(dout[13]), .fbk_b(dout[12]), .azi_b(dout[11]), .azf_b(dout[10]),
        .amp_b(dout[9]),  .sht_b(dout[8]),  .nul_b(dout[7]),
        .in_c(dout[6]),  .fbk_c(dout[5]),  .azi_c(dout[4]),  .azf_c(dout[3]),
        .amp_c(dout[2]), .sht_c(dout[1]),  .nul_c(dout[0])
    );
endmodule
