// -----------------------------------------------------------------------------
// seq_bench.sv  sequencer against the model's sequence, every half tick
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_bench;
    import ppp_sequence::*;

    localparam real HALF    = HALF_TICK_NS;
    localparam real QUARTER = TICK_NS / 4;
    localparam int  SHOWN   = 30;                // mismatches printed in full
    localparam int  LIMIT   = 400000;            // half ticks before the watchdog stops the run

    logic       clk = 1'b0, rst_n = 1'b0, test = 1'b0;
    logic [2:0] ts = 3'd0;
    phases_t    rtl;

    ppp_seq_cosim dut (.din({clk, rst_n, test, ts}), .dout(rtl));

    always #(HALF) clk = ~clk;

    // ---------------------------------------------------------------- reference state
    count_t        count;
    request_sync_t request;
    int            release_edges = 0;
    bit            powered = 1'b0;
    int            watch_state = 0;
    bit            watch_seen = 1'b0;
    int            back_from = 0;
    int            released_at = -1;
    int            half_ticks = 0;
    int            failures = 0, checks = 0;
    event          checked;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %0.1f ns step %0d h %0d (from step %0d): %s",
                         $realtime, count.cur, count.h, count.prev, what);
        end
    endtask

    function automatic string show(phases_t p);
        return $sformatf("%b %b %b | %b %b %b", p.sync, p.pho, p.phd,
                         p.stage[0], p.stage[1], p.stage[2]);
    endfunction

    task automatic clear_reference();
        count         = reset_count();
        request       = '0;
        release_edges = 0;
    endtask

    // ---------------------------------------------------------------- break-before-make
    // Every rule is checked on the vector after each edge and on what moved at that edge.
    phases_t last;
    bit      have_last = 1'b0;

    function automatic bit on_x(stage_t s);
        return s.amp && (s.in || s.fbk);
    endfunction

    function automatic string rules(phases_t p, phases_t q);
        string   broken = "";
        phases_t d = p ^ q;
        bit      joined = 1'b0, left = 1'b0;

        if (d.pho && d.phd) broken = {broken, " PHO with PHD;"};
        if (p.pho && p.phd) broken = {broken, " PHO and PHD closed;"};

        for (int k = 0; k < 3; k++) begin
            stage_t s = p.stage[k], c = d.stage[k], was = q.stage[k];
            string  n = $sformatf(" stage %0d", k);

            if ($countones({s.in, s.fbk, s.azi, s.azf}) > 1) broken = {broken, n, " two gates;"};
            if ($countones({c.in, c.fbk, c.azi, c.azf}) > 1) broken = {broken, n, " two gates moved;"};
            if (s.nul && (s.amp || s.sht))                   broken = {broken, n, " NUL with AMP or SHT;"};
            if (c.nul && (c.amp || c.sht))                   broken = {broken, n, " NUL moved with AMP or SHT;"};
            if (on_x(s) && s.sht)                            broken = {broken, n, " on X with SHT;"};
            if (s.amp && (s.azi || s.azf))                   broken = {broken, n, " AMP in auto-zero;"};
            if ((s.in || s.fbk) && !(s.amp || s.sht || s.nul))
                                                             broken = {broken, n, " gates on a signal, outputs open;"};
            // AMP closing as SHT opens is the one allowed pair, and only across shorted X1-X2
            if (c.amp && c.sht && !(s.amp && !s.sht && p.phd))
                                                             broken = {broken, n, " AMP with SHT;"};
            if (on_x(s) != on_x(was)) begin
                if (p.pho || q.pho) broken = {broken, n, " on or off X outside the dead band;"};
                if (on_x(s)) joined = 1'b1;
                else         left   = 1'b1;
            end
        end
        if (joined && left) broken = {broken, " one stage joined X as another left;"};
        return broken;
    endfunction

    // ---------------------------------------------------------------- timings in rotation
    // Pulse starts are times in ns; a negative time means no valid start since the last reset.
    realtime pho_open_at = -1;
    realtime sht_close_at [3] = '{-1, -1, -1};
    realtime nul_close_at [3] = '{-1, -1, -1};
    realtime nul_open_at  [3] = '{-1, -1, -1};
    bit      nul_in_rotation [3];

    function automatic bit rotating();
        return !count.held && !request.taken.test;
    endfunction

    task automatic check_timings(phases_t p, phases_t q);
        phases_t d = p ^ q;
        realtime t = $realtime;

        // dead band
        if (d.pho && !p.pho) begin
            pho_open_at = t;
            if (rotating())
                for (int k = 0; k < 3; k++) begin
                    check(!p.stage[k].nul, $sformatf("stage %0d NUL closed at the boundary", k));
                    if (nul_open_at[k] >= 0)
                        check(t - nul_open_at[k] >= TICK_NS,
                              $sformatf("stage %0d NUL opened %0.1f ns before the boundary", k,
                                        t - nul_open_at[k]));
                end
        end
        if (d.pho && p.pho && pho_open_at >= 0)
            check(t - pho_open_at == 5 * HALF,
                  $sformatf("dead band %0.1f ns", t - pho_open_at));

        for (int k = 0; k < 3; k++) begin
            stage_t s = p.stage[k], c = d.stage[k];

            // the auto-zero stage's short, then its NUL
            if (c.sht && s.sht) sht_close_at[k] = t;
            if (c.sht && !s.sht && (s.azi || s.azf) && sht_close_at[k] >= 0)
                check(t - sht_close_at[k] >= 1200.0,
                      $sformatf("stage %0d SHT %0.1f ns before auto-zero", k, t - sht_close_at[k]));
            if (c.nul && s.nul) begin
                nul_close_at[k]    = t;
                nul_in_rotation[k] = rotating();
            end
            if (c.nul && !s.nul) begin
                nul_open_at[k] = t;
                if (nul_in_rotation[k] && rotating() && nul_close_at[k] >= 0)
                    check(t - nul_close_at[k] >= 14000.0,
                          $sformatf("stage %0d NUL %0.1f ns", k, t - nul_close_at[k]));
            end
        end
    endtask

    task automatic forget_timings();
        pho_open_at = -1;
        for (int k = 0; k < 3; k++) begin
            sht_close_at[k]    = -1;
            nul_close_at[k]    = -1;
            nul_open_at[k]     = -1;
            nul_in_rotation[k] = 1'b0;
        end
        sht_close_at[STAGE_C] = $realtime;
    endtask

    // ---------------------------------------------------------------- every edge
    // The reference moves at the edge with the request taken before it; the outputs are
    // compared 1 ns later, once the dual-edge registers have settled.
    always @(clk) begin
        if (!rst_n) begin
            clear_reference();
        end else if (release_edges < RELEASE_EDGES) begin
            if (clk) release_edges++;
        end else begin
            automatic int h    = count.h;
            automatic bit held = count.held;
            count = next_half_tick(count, request.taken.test, request.taken.ts);
            if (h >= 61 && count.h == 6) back_from = h;
            if (held && !count.held && h < 7) released_at = h;
            if (clk) request = sample_request(request, {test, ts});
        end
        if (clk) powered = 1'b1;
        if (count.held && count.cur == watch_state) watch_seen = 1'b1;

        #1;
        if (powered) begin
            automatic phases_t expected = count_phases(count);
            automatic string   broken;

            check(rtl === expected, $sformatf("rtl %s expected %s", show(rtl), show(expected)));
            if (have_last) begin
                broken = rules(rtl, last);
                check(broken == "", {"rules:", broken});
                check_timings(rtl, last);
            end
            last      = rtl;
            have_last = 1'b1;
        end
        half_ticks++;
        if (half_ticks > LIMIT) $fatal(1, "seq_bench: watchdog, the scenario did not end");
        -> checked;
    end

    // ---------------------------------------------------------------- stimulus
    // Inputs move a quarter tick after an edge, away from both edges.
    task automatic after_edges(int n);
        repeat (n) @(checked);
        #(QUARTER - 1);
    endtask

    task automatic until_at(int step, int h);
        do @(checked); while (!(count.cur == step && count.h == h && !count.held));
        #(QUARTER - 1);
    endtask

    // Drive so that the count first sees the request in state h (or h - 1) of a rotating
    // step. It is taken on a rising edge and acts from the falling edge after it, so the
    // state that sees it always follows a rising edge.
    task automatic until_seen(int step, int h);
        automatic int ahead     = 2 * REQUEST_EDGES;
        automatic int want_step = h >= ahead ? step : (step == 1 ? STEPS : step - 1);
        automatic int want_h    = h >= ahead ? h - ahead : h - ahead + HALF_TICKS;
        until_at(want_step, want_h);
    endtask

    task automatic until_stopped(int step);
        do @(checked); while (!(count.cur == step && count.h == 60 && count.held));
    endtask

    task automatic request_state(bit t, logic [2:0] s);
        test = t;
        ts   = s;
    endtask

    task automatic watch(int state);
        watch_state = state;
        watch_seen  = 1'b0;
    endtask

    // RST_N low for a whole number of half ticks, so that it rises away from the edges too
    task automatic apply_reset(int halves);
        rst_n = 1'b0;
        clear_reference();
        #1;
        check(rtl === reset_phases(), $sformatf("reset at once: rtl %s", show(rtl)));
        last = rtl;
        forget_timings();
        #(HALF - 1);
        repeat (halves - 1) #(HALF);
        rst_n = 1'b1;
    endtask

    // xorshift with a fixed seed
    int unsigned seed = 32'd20261222;
    function automatic int unsigned draw(int unsigned n);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed % n;
    endfunction

    // TS code for a held state: state 1 also through 0 and 7
    function automatic logic [2:0] code(int state, int variant);
        if (state != 1) return 3'(state);
        case (variant % 3)
            0:       return 3'd1;
            1:       return 3'd0;
            default: return 3'd7;
        endcase
    endfunction

    // The state in which the count first sees a request: inside the boundary that starts the
    // step (it waits for h5), h5..h7, mid-step, and h61..h63, where a hold of the present
    // step goes back to h6.
    int seen_at  [14] = '{0, 1, 2, 3, 4, 5, 6, 7, 20, 45, 60, 61, 62, 63};
    int holds_at [6]  = '{1, 4, 20, 61, 62, 63};
    int lead = 2 * REQUEST_EDGES;

    initial begin
        automatic int n = 0;

        // reset, then three cycles of rotation, also against the rotation-only form
        #(3.3 * TICK_NS);
        rst_n = 1'b1;
        repeat (3 * STEPS * HALF_TICKS + 16) begin
            @(checked);
            if (count.prev != count.cur)
                check(rtl === rotation_phases(count.cur, count.h),
                      $sformatf("rotation form: rtl %s", show(rtl)));
        end

        // each held state from each step, released at four different points
        for (int from = 1; from <= STEPS; from++)
            for (int to = 1; to <= STEPS; to++) begin
                automatic int at    = from == to ? holds_at[from - 1] : seen_at[n % 14];
                automatic int start = at <= 4 && from != to ? 6 - at : 1;
                until_seen(from, at);
                watch(to);
                request_state(1'b1, code(to, from));

                // A TEST pulse must span two rising edges to be taken. A request inside a
                // boundary waits for its h5, so the release waits as well: start counts the
                // half ticks to the held boundary's h0.
                case (n % 4)
                    0: begin                            // after the count stops
                        until_stopped(to);
                        after_edges(20);
                    end
                    1: after_edges(start + 3);          // before the held step's h7
                    2: after_edges(lead + 30);          // while the held step still counts
                    default: begin                      // change of held state, then release
                        until_stopped(to);
                        after_edges(5);
                        request_state(1'b1, code(next_step(to), from + 1));
                        until_stopped(next_step(to));
                        after_edges(7);
                    end
                endcase
                request_state(1'b0, 3'(draw(8)));
                after_edges(lead + 2);
                check(watch_seen, $sformatf("scenario: state %0d never held from step %0d", to, from));
                n++;
            end
        after_edges(2 * HALF_TICKS);

        // a one-tick TEST pulse is never taken
        until_at(3, 20);
        watch(5);
        request_state(1'b1, 3'd5);
        after_edges(2);
        request_state(1'b0, 3'd5);
        after_edges(2 * HALF_TICKS);
        check(!watch_seen, "scenario: a one-tick TEST pulse was taken");

        // a bundle whose bits arrive a tick apart: only the final value is taken
        until_at(2, 30);
        watch(3);
        request_state(1'b1, 3'd3);
        after_edges(2);
        request_state(1'b1, 3'd6);
        until_stopped(6);
        after_edges(4);
        request_state(1'b0, 3'd6);
        after_edges(HALF_TICKS);
        check(!watch_seen, "scenario: the first half of a skewed bundle was taken");

        // reset inside a boundary, at h0..h5
        for (int h = 0; h <= 5; h++) begin
            until_at(1 + (h + 3) % STEPS, h);
            check(count.prev != count.cur, "scenario: reset outside a boundary");
            apply_reset(4 + h);
            after_edges(HALF_TICKS + 8);
        end

        // TEST falls as the held step reaches h6, so the count goes on. The request waits
        // inside the boundary into step 2, whose states after rising edges are even here.
        until_seen(2, 2);
        request_state(1'b1, 3'd5);
        after_edges(10);
        request_state(1'b0, 3'd5);
        after_edges(HALF_TICKS);
        check(released_at == 6, $sformatf("scenario: TEST fell at h%0d of the held step", released_at));

        // Hold of the present step seen at h62: after a reset the states that follow a rising
        // edge are even, whereas most held entries and every resume leave them odd.
        until_seen(4, 62);
        request_state(1'b1, 3'd4);
        until_stopped(4);
        after_edges(3);
        request_state(1'b0, 3'd4);
        after_edges(2 * HALF_TICKS);
        check(back_from == 62, $sformatf("scenario: hold of the present step went back from h%0d", back_from));

        // TEST held through a reset: the request acts once the synchronisers are released
        request_state(1'b1, 3'd4);
        after_edges(9);
        apply_reset(6);
        until_stopped(4);
        after_edges(6);
        request_state(1'b0, 3'd4);
        after_edges(2 * HALF_TICKS);

        // random requests at random half ticks, fixed seed
        for (int k = 0; k < 400; k++) begin
            after_edges(1 + draw(90));
            request_state(draw(4) != 0, 3'(draw(8)));
        end
        request_state(1'b0, 3'd0);

        // back to rotation for a whole cycle
        after_edges(STEPS * HALF_TICKS + 2 * HALF_TICKS);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
