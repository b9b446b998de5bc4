// ppp_seq: the ping-pong-pang sequencer of skylark-trio.
//
// Three Gm stages (a, b, c) rotate through input, feedback and auto-zero in six
// steps of 32 CLK ticks (64 half ticks, 20 us at 1.6 MHz); see doc/blocks.md and
// the architecture document (Sequence).
//
//   step   input  feedback  auto-zero
//   1      A      B         C at REF (AZF)
//   2      A      C         B at input CM (AZI)
//   3      B      C         A at REF (AZF)
//   4      B      A         C at input CM (AZI)
//   5      C      A         B at REF (AZF)
//   6      C      B         A at input CM (AZI)
//
// One event per half tick, on both CLK edges (312.5 ns, design review F13).
// h is the half-tick index inside a step; h0 is the step's first edge. For each stage
// whose role changes at a boundary (old -> new):
//   h0  PHO opens.
//   h1  PHD closes. The stage's old gate switch opens. Old working role: SHT closes.
//       Old AZ role: NUL opens (if a held state left it closed).
//   h2  old working role: AMP opens. Old AZ role: SHT closes. The new gate switch
//       closes (IN for input, FBK for feedback, AZF for AZF, IN for AZI: F5).
//   h3  new working role: AMP closes and SHT opens (X1-X2 are shorted by PHD then).
//   h4  PHD opens. New AZI role: IN opens.
//   h5  PHO closes. New AZI role: AZI closes.
// The step's AZ stage: SHT opens at h6 (SHT lasts h1..h5 in rotation, 1.5625 us), NUL closes at h7
// and opens at h61 (16.9 us, and 3 half ticks before the next boundary).
// Dead band (PHO open) h0..h4: 5 half ticks = 1.5625 us.
// A stage's outputs reach X1/X2 through AMP and then IN (straight) or FBK (crossed) in
// ppp_sw, so a leaving stage is off X from h1, when its gate switch opens. SHT holds its
// outputs together from then until they join X again (h3) or its NUL closes (h7): a stage
// whose gates see a signal is never left with its outputs open, where its differential
// current would drive them to a rail.
//
// Reset (rst_n low, asynchronous): at once step 1 with stage C in SHT (A IN+AMP,
// B FBK+AMP, C AZF+SHT, PHO closed, PHD open). The release is synchronised (two
// flops); the first event after it is h3 of step 1, so that SHT opens at h6 and
// NUL runs h7..h60.
//
// Test mode: TEST and TS pass two synchronising flops and a third that must agree
// with the second (a bundle of bits that changed together is taken only once it is
// stable for a tick). TEST = 1 holds state TS (1..6; 0 and 7 hold state 1).
//   - A held state other than the present step starts the boundary sequence at the
//     next half tick (h0), from the present step to the held one. A request that
//     arrives during a boundary (h0..h4) waits until that boundary's h5.
//   - In the held step the count runs on to h60 (the AZ stage in NUL) and stops there.
//     A request to hold the present step at h61..h63 (NUL already open) takes the count
//     back to h6 (the configuration of h6 equals that of h61..h63: no switch moves),
//     so that NUL closes again at h7 and stays closed.
//   - When TEST falls after the count has stopped (h >= 7), counting resumes at h2 of
//     the held step with no boundary events: the held step runs h2..h63 once more
//     (the AZ stage stays in NUL to h61) and the rotation goes on with the next step.
//     If TEST falls before h7 the count simply goes on.
//
// Design: every state bit, outputs included, is a dual-edge register made of a
// posedge flop P and a negedge flop N with the value P ^ N. On an edge only one of
// the two flops moves, so each output changes through one XOR gate with one input
// changing: no glitch. Plain posedge/negedge flops, no latches, no gated clock.

`timescale 1ns / 1ps

module ppp_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic [2:0] ts,
    output logic sync,
    output logic pho,
    output logic phd,
    output logic in_a, fbk_a, azi_a, azf_a, amp_a, sht_a, nul_a,
    output logic in_b, fbk_b, azi_b, azf_b, amp_b, sht_b, nul_b,
    output logic in_c, fbk_c, azi_c, azf_c, amp_c, sht_c, nul_c
);

    // Roles.
    localparam logic [1:0] R_IN = 2'd0, R_FB = 2'd1, R_AZF = 2'd2, R_AZI = 2'd3;

    // Per stage phase bits.
    localparam int B_IN = 6, B_FBK = 5, B_AZI = 4, B_AZF = 3, B_AMP = 2, B_SHT = 1, B_NUL = 0;

    // State vector: sync, pho, phd, stage a[6:0], b, c, held, prev[2:0], cur[2:0], h[5:0].
    localparam int W = 1 + 1 + 1 + 21 + 1 + 3 + 3 + 6;  // 37

    // Reset: step 1 (cur = prev = 0), h2, held 0; A IN+AMP, B FBK+AMP, C AZF+SHT, PHO closed.
    localparam logic [6:0] RST_A = 7'b1000100, RST_B = 7'b0100100, RST_C = 7'b0001010;
    localparam logic [W-1:0] RST = {1'b1, 1'b1, 1'b0, RST_A, RST_B, RST_C, 1'b0, 3'd0, 3'd0, 6'd2};

    // Role of a stage (0 = a, 1 = b, 2 = c) in a step (0..5 for steps 1..6).
    function automatic logic [1:0] role(input logic [2:0] step, input int stage);
        logic [1:0] r;
        case (step)
            3'd0: r = (stage == 0) ? R_IN  : (stage == 1) ? R_FB  : R_AZF;
            3'd1: r = (stage == 0) ? R_IN  : (stage == 1) ? R_AZI : R_FB;
            3'd2: r = (stage == 0) ? R_AZF : (stage == 1) ? R_IN  : R_FB;
            3'd3: r = (stage == 0) ? R_FB  : (stage == 1) ? R_IN  : R_AZI;
            3'd4: r = (stage == 0) ? R_FB  : (stage == 1) ? R_AZF : R_IN;
            default: r = (stage == 0) ? R_AZI : (stage == 1) ? R_FB : R_IN;
        endcase
        return r;
    endfunction

    // The next state, one half tick on.
    function automatic logic [W-1:0] advance(input logic [W-1:0] s, input logic hold, input logic [2:0] sel);
        logic       sy, po, pd, held, evt;
        logic [6:0] st [3];
        logic [2:0] prev, cur, tgt;
        logic [5:0] h;
        logic [1:0] ro, rn;
        logic       moved, boundary;

        {sy, po, pd, st[0], st[1], st[2], held, prev, cur, h} = s;
        tgt = (sel >= 3'd1 && sel <= 3'd6) ? sel - 3'd1 : 3'd0;
        boundary = (prev != cur) && (h < 6'd5);   // a boundary's switch events still to come
        evt = 1'b1;

        // The count.
        if (hold) begin
            if (tgt != cur && !boundary) begin
                prev = cur; cur = tgt; h = 6'd0;
            end else if (tgt != cur || h < 6'd60) begin
                h = h + 6'd1;
            end else if (h == 6'd60) begin
                evt = 1'b0;                        // held: stop advancing
            end else begin
                h = 6'd6;                          // h61..h63 -> h6: no switch moves
            end
            held = 1'b1;
        end else if (held && h >= 6'd7) begin
            prev = cur; h = 6'd2;                  // resume: the held step runs h2..h63 once more
            held = 1'b0;
            evt = 1'b0;
        end else begin
            if (h == 6'd63) begin
                prev = cur; cur = (cur == 3'd5) ? 3'd0 : cur + 3'd1; h = 6'd0;
            end else begin
                h = h + 6'd1;
            end
            held = 1'b0;
        end

        // The switch events of the new half tick.
        if (evt) begin
            if (prev != cur) begin
                if (h == 6'd0) po = 1'b0;
                if (h == 6'd1) pd = 1'b1;
                if (h == 6'd4) pd = 1'b0;
                if (h == 6'd5) po = 1'b1;
            end
            for (int k = 0; k < 3; k++) begin
                ro = role(prev, k);
                rn = role(cur, k);
                moved = (prev != cur) && (ro != rn);
                if (moved) begin
                    case (h)
                        6'd1: begin
                            st[k][B_IN] = 1'b0; st[k][B_FBK] = 1'b0;
                            st[k][B_AZI] = 1'b0; st[k][B_AZF] = 1'b0;
                            st[k][B_NUL] = 1'b0;
                            if (!ro[1]) st[k][B_SHT] = 1'b1;
                        end
                        6'd2: begin
                            if (!ro[1]) st[k][B_AMP] = 1'b0;
                            if (ro[1]) st[k][B_SHT] = 1'b1;
                            case (rn)
                                R_IN:    st[k][B_IN]  = 1'b1;
                                R_FB:    st[k][B_FBK] = 1'b1;
                                R_AZF:   st[k][B_AZF] = 1'b1;
                                default: st[k][B_IN]  = 1'b1;   // AZI passes through IN (F5)
                            endcase
                        end
                        6'd3: if (!rn[1]) begin st[k][B_AMP] = 1'b1; st[k][B_SHT] = 1'b0; end
                        6'd4: if (rn == R_AZI) st[k][B_IN] = 1'b0;
                        6'd5: if (rn == R_AZI) st[k][B_AZI] = 1'b1;
                        default: ;
                    endcase
                end
                // The output side of the step's AZ stage.
                if (rn[1]) begin
                    if (h == 6'd6)  st[k][B_SHT] = 1'b0;
                    if (h == 6'd7)  st[k][B_NUL] = 1'b1;
                    if (h == 6'd61) st[k][B_NUL] = 1'b0;
                end
            end
        end
        sy = (cur == 3'd0);
        return {sy, po, pd, st[0], st[1], st[2], held, prev, cur, h};
    endfunction

    // Reset synchroniser: assertion at once, release on a rising CLK edge.
    logic rst_m, rst_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_q, rst_m} <= 2'b00;
        else        {rst_q, rst_m} <= {rst_m, 1'b1};

    // TEST and TS: two synchronising flops, and a third that must agree with the second.
    logic [3:0] tm1, tm2, tm3, tacc;
    always_ff @(posedge clk or negedge rst_q)
        if (!rst_q) begin
            tm1 <= '0; tm2 <= '0; tm3 <= '0; tacc <= '0;
        end else begin
            tm1 <= {test, ts};
            tm2 <= tm1;
            tm3 <= tm2;
            if (tm2 == tm3) tacc <= tm3;
        end

    // The dual-edge state.
    logic [W-1:0] sp, sn, s, s_next;
    assign s = sp ^ sn;
    assign s_next = advance(s, tacc[3], tacc[2:0]);

    always_ff @(posedge clk or negedge rst_q)
        if (!rst_q) sp <= RST;
        else        sp <= s_next ^ sn;

    always_ff @(negedge clk or negedge rst_q)
        if (!rst_q) sn <= '0;
        else        sn <= s_next ^ sp;

    assign {sync, pho, phd,
            in_a, fbk_a, azi_a, azf_a, amp_a, sht_a, nul_a,
            in_b, fbk_b, azi_b, azf_b, amp_b, sht_b, nul_b,
            in_c, fbk_c, azi_c, azf_c, amp_c, sht_c, nul_c} = s[W-1:13];

endmodule
