// -----------------------------------------------------------------------------
// ppp_seq_tb.sv  quick self-checking testbench of the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ppp_seq_tb;
    localparam real TCK = 625.0;   // 1.6 MHz
    logic clk = 0, rst_n = 0, test = 0;
    logic [2:0] ts = 0;
    logic [23:0] v;
    int failures = 0, checks = 0;
    int unsigned seed;

    ppp_seq_cosim dut (.din({clk, rst_n, test, ts}), .dout(v));
    always #(TCK / 2) clk = ~clk;

    // stage fields, [6] in [5] fbk [4] azi [3] azf [2] amp [1] sht [0] nul
    function automatic logic [6:0] stg(input logic [23:0] x, input int k);
        return x[20 - 7 * k -: 7];
    endfunction

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures < 20) $display("FAIL at %0t ns: %s (v = %b)", $time, what, v);
        end
    endtask

    // expected roles [step][stage], 0 input, 1 feedback, 2 AZF, 3 AZI
    int role [6][3] = '{'{0, 1, 2}, '{0, 3, 1}, '{2, 0, 1}, '{1, 0, 3}, '{1, 2, 0}, '{3, 1, 0}};

    task automatic check_step(input int step);  // 1..6, at mid-step
        for (int k = 0; k < 3; k++) begin
            logic [6:0] s;
            s = stg(v, k);
            case (role[step - 1][k])
                0: check(s == 7'b1000100, $sformatf("step %0d stage %0d input", step, k));
                1: check(s == 7'b0100100, $sformatf("step %0d stage %0d feedback", step, k));
                2: check(s == 7'b0001001, $sformatf("step %0d stage %0d AZF+NUL", step, k));
                3: check(s == 7'b0010001, $sformatf("step %0d stage %0d AZI+NUL", step, k));
            endcase
        end
        check(v[23] == (step == 1), $sformatf("sync in step %0d", step));
        check(v[22] && !v[21], $sformatf("PHO closed, PHD open in step %0d", step));
    endtask

    // monitor of every output change
    // AMP and SHT of a stage may move on the same half tick only while PHD shorts X1-X2.
    logic [23:0] last;
    realtime pho_fall = -1, sht_rise [3], nul_rise [3], nul_fall [3];
    real min_sht = 1e9, min_nul = 1e9, max_dead = 0, min_dead = 1e9, min_gap = 1e9;
    bit rotating = 0;
    initial last = 'x;
    always @(v) begin
        #1;  // let all bits of one event settle (they move together in zero time)
        if (!$isunknown(last) && rst_n) begin
            logic [23:0] d;
            d = v ^ last;
            for (int k = 0; k < 3; k++) begin
                logic [6:0] s, c;
                s = stg(v, k);
                c = stg(d, k);
                check($countones(s[6:3]) <= 1, $sformatf("stage %0d: two gate switches", k));
                check(!(s[2] && s[0]), $sformatf("stage %0d: AMP with NUL", k));
                check(!(s[2] && (s[6] || s[5]) && s[1]), $sformatf("stage %0d: outputs on X with SHT", k));
                check(!(c[2] && c[1]) || v[21], $sformatf("stage %0d: AMP and SHT moved at once without PHD", k));
                check(!(s[1] && s[0]), $sformatf("stage %0d: SHT with NUL", k));
                check($countones(c[6:3]) <= 1, $sformatf("stage %0d: two gate switches moved at once", k));
                check(!(c[0] && (c[2] || c[1])), $sformatf("stage %0d: NUL moved with a partner", k));
                if (c[1] && s[1]) sht_rise[k] = $realtime;
                // Only the AZ stage's SHT before its NUL counts. A stage entering a
                // working role also shorts its outputs from h2 to h3.
                if (c[1] && !s[1] && rotating && (s[4] || s[3])) min_sht = ($realtime - sht_rise[k] < min_sht) ? $realtime - sht_rise[k] : min_sht;
                if (c[0] && s[0]) nul_rise[k] = $realtime;
                if (c[0] && !s[0]) begin
                    nul_fall[k] = $realtime;
                    if (rotating) min_nul = ($realtime - nul_rise[k] < min_nul) ? $realtime - nul_rise[k] : min_nul;
                end
            end
            check(!(d[22] && d[21]), "PHO and PHD moved at once");
            if (d[22] && !v[22]) begin
                pho_fall = $realtime;
                for (int k = 0; k < 3; k++)
                    if (rotating && nul_fall[k] > 0 && $realtime - nul_fall[k] < min_gap && $realtime - nul_fall[k] < 5000)
                        min_gap = $realtime - nul_fall[k];
            end
            if (d[22] && v[22] && pho_fall >= 0) begin
                max_dead = ($realtime - pho_fall > max_dead) ? $realtime - pho_fall : max_dead;
                min_dead = ($realtime - pho_fall < min_dead) ? $realtime - pho_fall : min_dead;
            end
        end
        last = v;
    end

    localparam real STEP = 32 * TCK;
    realtime t0;
    initial begin
        // reset configuration
        #(3.3 * TCK);
        check(v == {1'b1, 1'b1, 1'b0, 7'b1000100, 7'b0100100, 7'b0001010}, "reset configuration");
        rst_n = 1;

        // two rotating cycles
        // The first event after the release is h3 of step 1 (two synchronising flops).
        @(posedge clk); @(posedge clk); @(negedge clk);
        t0 = $realtime - 3 * TCK / 2;   // time of h0 of step 1
        rotating = 1;
        for (int c = 0; c < 2; c++)
            for (int s = 1; s <= 6; s++) begin
                #(t0 + ((c * 6 + s - 1) + 0.5) * STEP - $realtime);
                check_step(s);
            end
        rotating = 0;

        // state 4 held from the middle of step 3 of the third cycle
        #(t0 + (14 + 0.4) * STEP - $realtime);
        test = 1; ts = 4;
        #(2 * STEP);
        check_step(4);
        #(3 * STEP);
        check_step(4);

        // change to state 0, which holds state 1, then release
        ts = 0;
        #(1.5 * STEP);
        check_step(1);
        test = 0;
        #(0.5 * STEP);
        check_step(1);
        #(1.2 * STEP);
        check_step(2);

        // random TEST and TS changes
        // They land on random half ticks (requests during boundaries, at h61..h63, and
        // releases before h7) while the monitor checks. Every state, held for two steps
        // at the end, must then be reached.
        begin
            seed = 7;
            for (int k = 0; k < 300; k++) begin
                #($urandom(seed) % 90 * TCK / 2);
                test = ($urandom(seed) % 4) != 0;
                ts = $urandom(seed) % 8;
            end
            for (int n = 1; n <= 6; n++) begin
                test = 1; ts = n;
                #(2 * STEP);
                check_step(n);
            end
            test = 0;
            #(1.5 * STEP);
        end

        // reset in the middle of a step, away from any edge
        #(0.3 * STEP + 100);
        rst_n = 0;
        #5;
        check(v == {1'b1, 1'b1, 1'b0, 7'b1000100, 7'b0100100, 7'b0001010}, "reset configuration at once");
        #(2 * TCK) rst_n = 1;
        #(0.5 * STEP);
        check_step(1);
        #(STEP);
        check_step(2);

        // timing figures
        $display("dead_band_us = %0.4f (min %0.4f)", max_dead / 1000, min_dead / 1000);
        $display("min_sht_us = %0.4f", min_sht / 1000);
        $display("min_nul_us = %0.4f", min_nul / 1000);
        $display("min_nul_to_boundary_us = %0.4f", min_gap / 1000);
        check(max_dead == 1562.5 && min_dead == 1562.5, "dead band 1.5625 us");
        check(min_sht >= 1200, "SHT >= 1.2 us");
        check(min_nul >= 14000, "NUL >= 14 us");
        check(min_gap >= 625, "NUL open >= 1 tick before the boundary");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        if (failures) $fatal(1, "ppp_seq_tb: %0d failures", failures);
        $finish;
    end
endmodule
