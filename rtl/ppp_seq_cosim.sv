// ppp_seq_cosim: ppp_seq with one input vector and one output vector, for ngspice's
// d_cosim through Verilator (vlnggen orders ports its own way, so vectors keep the
// order fixed). In the d_cosim instance the first node of a bracketed list is the
// vector's most significant bit; the orders are those of doc/blocks.md:
//   din  [5:0]  = clk rst_n test ts2 ts1 ts0
//   dout [23:0] = sync pho phd in_a fbk_a azi_a azf_a amp_a sht_a nul_a
//                 in_b fbk_b azi_b azf_b amp_b sht_b nul_b
//                 in_c fbk_c azi_c azf_c amp_c sht_c nul_c

`timescale 1ns / 1ps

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
