// -----------------------------------------------------------------------------
// ppp_seq.sv  ping-pong-pang sequencer of the three Gm stages
// -----------------------------------------------------------------------------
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

    // roles
    localparam logic [1:0] R_IN = 2'd0, R_FB = 2'd1, R_AZF = 2'd2, R_AZI = 2'd3;

    // phase bits of a stage
    localparam int B_IN = 6, B_FBK = 5, B_AZI = 4, B_AZF = 3, B_AMP = 2, B_SHT = 1, B_NUL = 0;

    // state vector: sync, pho, phd, stages a, b, c [6:0], held, prev, cur, h
    localparam int W = 1 + 1 + 1 + 21 + 1 + 3 + 3 + 6;  // 37

    // reset state
    // Step 1 at h2 with C in SHT (A IN+AMP, B FBK+AMP, C AZF+SHT, PHO closed, PHD open).
    // The release passes two flops, so the first event after it is h3 of step 1, SHT
    // opens at h6 and NUL runs from h7 to h60.
    localparam logic [6:0] RST_A = 7'b1000100, RST_B = 7'b0100100, RST_C = 7'b0001010;
    localparam logic [W-1:0] RST = {1'b1, 1'b1, 1'b0, RST_A, RST_B, RST_C, 1'b0, 3'd0, 3'd0, 6'd2};

    // role of stage 0, 1, 2 (a, b, c) in step 0 to 5
    //   step   input  feedback  auto-zero
    //   1      A      B         C at REF (AZF)
    //   2      A      C         B at input CM (AZI)
    //   3      B      C         A at REF (AZF)
    //   4      B      A         C at input CM (AZI)
    //   5      C      A         B at REF (AZF)
    //   6      C      B         A at input CM (AZI)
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

    // next state, one half tick on
    // One event a half tick, on both CLK edges (312.5 ns, design review F13). h counts the
    // 64 half ticks of a step (20 us at 1.6 MHz), and h0 is the step's first edge.
    function automatic logic [W-1:0] advance(input logic [W-1:0] s, input logic hold, input logic [2:0] sel);
        logic       sy, po, pd, held, evt;
        logic [6:0] st [3];
        logic [2:0] prev, cur, tgt;
        logic [5:0] h;
        logic [1:0] ro, rn;
        logic       moved, boundary;

        {sy, po, pd, st[0], st[1], st[2], held, prev, cur, h} = s;
        tgt = (sel >= 3'd1 && sel <= 3'd6) ? sel - 3'd1 : 3'd0;   // TS 0 and 7 hold step 1
        boundary = (prev != cur) && (h < 6'd5);   // switch events still to come
        evt = 1'b1;

        // count
        //   test mode                         count
        //   hold another step                 boundary from the next half tick (h0)
        //   hold another step during h0..h4   waits for that boundary's h5
        //   hold the present step             on to h60 (AZ stage in NUL), then stops
        //   hold the present step at h61..63  back to h6 (same switches), NUL again at h7
        //   TEST falls at h7 or later         held step runs h2..h63 again, no boundary
        //   TEST falls before h7              goes on
        if (hold) begin
            if (tgt != cur && !boundary) begin
                prev = cur; cur = tgt; h = 6'd0;
            end else if (tgt != cur || h < 6'd60) begin
                h = h + 6'd1;
            end else if (h == 6'd60) begin
                evt = 1'b0;                        // held, no more events
            end else begin
                h = 6'd6;                          // no switch moves
            end
            held = 1'b1;
        end else if (held && h >= 6'd7) begin
            prev = cur; h = 6'd2;                  // resume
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

        // switch events of the new half tick
        // A stage's outputs reach X1/X2 through AMP and then IN or FBK, so a leaving stage
        // is off X from h1. SHT holds its outputs together from then until they join X at
        // h3 or NUL closes at h7, because open outputs would run to a rail.
        // Boundary events, for each stage whose role changes:
        //   h0   PHO opens.
        //   h1   PHD closes. The stage opens its gate switch, and NUL if a held state
        //        left it closed. A stage leaving a working role closes SHT.
        //   h2   A stage leaving a working role opens AMP, one leaving AZ closes SHT.
        //        The new gate switch closes (IN for AZI, design review F5).
        //   h3   A stage entering a working role closes AMP and opens SHT, while PHD
        //        shorts X1-X2.
        //   h4   PHD opens. A stage entering AZI opens IN.
        //   h5   PHO closes. A stage entering AZI closes AZI.
        // The dead band (PHO open) lasts h0 to h4, 5 half ticks or 1.5625 us.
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
                                default: st[k][B_IN]  = 1'b1;   // AZI through IN (design review F5)
                            endcase
                        end
                        6'd3: if (!rn[1]) begin st[k][B_AMP] = 1'b1; st[k][B_SHT] = 1'b0; end
                        6'd4: if (rn == R_AZI) st[k][B_IN] = 1'b0;
                        6'd5: if (rn == R_AZI) st[k][B_AZI] = 1'b1;
                        default: ;
                    endcase
                end
                // output side of the step's AZ stage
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

    // reset synchroniser, asserted at once and released on a rising CLK edge
    logic rst_m, rst_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_q, rst_m} <= 2'b00;
        else        {rst_q, rst_m} <= {rst_m, 1'b1};

    // TEST and TS synchroniser
    // A third flop must agree with the second, so that bits that changed together are
    // taken only once they have been stable for a tick.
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

    // dual-edge state
    // Every bit is P ^ N of a posedge flop and a negedge flop. Only one of the two moves on
    // an edge, so each output changes through one XOR with one input changing, free of
    // glitches.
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
