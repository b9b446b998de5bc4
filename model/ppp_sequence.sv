// -----------------------------------------------------------------------------
// ppp_sequence.sv  reference ping-pong-pang sequence for model and bench
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

package ppp_sequence;

    // ---------------------------------------------------------------- timing
    localparam real TICK_NS        = 625.0;
    localparam real HALF_TICK_NS   = 312.5;
    localparam int  HALF_TICKS     = 64;
    localparam int  STEPS          = 6;

    // A request at TEST/TS is taken on the fourth rising CLK edge after it reaches the pins
    // and acts from the falling edge after that. The count starts on the falling edge after
    // the second rising edge that follows the release of RST_N.
    localparam int  REQUEST_EDGES  = 4;
    localparam int  RELEASE_EDGES  = 2;

    // ---------------------------------------------------------------- roles
    localparam int  STAGE_A = 0;
    localparam int  STAGE_B = 1;
    localparam int  STAGE_C = 2;

    typedef enum logic [1:0] {INPUT, FEEDBACK, AZ_AT_REF, AZ_AT_CM} role_t;

    function automatic int input_stage(int step);
        case (step)
            1, 2:    return STAGE_A;
            3, 4:    return STAGE_B;
            default: return STAGE_C;
        endcase
    endfunction

    function automatic int feedback_stage(int step);
        case (step)
            1, 6:    return STAGE_B;
            2, 3:    return STAGE_C;
            default: return STAGE_A;
        endcase
    endfunction

    function automatic int az_stage(int step);
        case (step)
            1, 4:    return STAGE_C;
            2, 5:    return STAGE_B;
            default: return STAGE_A;
        endcase
    endfunction

    // auto-zero at the input common mode in steps 2, 4 and 6, at REF in 1, 3 and 5
    function automatic bit az_at_input_cm(int step);
        return step % 2 == 0;
    endfunction

    function automatic role_t role(int step, int stage);
        if (stage == input_stage(step))    return INPUT;
        if (stage == feedback_stage(step)) return FEEDBACK;
        return az_at_input_cm(step) ? AZ_AT_CM : AZ_AT_REF;
    endfunction

    function automatic bit working(role_t r);
        return r == INPUT || r == FEEDBACK;
    endfunction

    function automatic int next_step(int step);
        return step == STEPS ? 1 : step + 1;
    endfunction

    // TS 0 and 7 hold state 1
    function automatic int held_step(logic [2:0] ts);
        return (ts >= 1 && ts <= 6) ? int'(ts) : 1;
    endfunction

    // ---------------------------------------------------------------- phase vector
    // Bit order of the cosim wrapper's output, most significant first.
    typedef struct packed {
        logic in, fbk, azi, azf, amp, sht, nul;
    } stage_t;

    // stage[0] is A, the leftmost
    typedef struct packed {
        logic         sync, pho, phd;
        /* verilator lint_off ASCRANGE */
        stage_t [0:2] stage;
        /* verilator lint_on ASCRANGE */
    } phases_t;

    function automatic stage_t settled_stage(role_t r);
        stage_t s = '0;
        case (r)
            INPUT:     begin s.in  = 1'b1; s.amp = 1'b1; end
            FEEDBACK:  begin s.fbk = 1'b1; s.amp = 1'b1; end
            AZ_AT_REF: begin s.azf = 1'b1; s.nul = 1'b1; end
            AZ_AT_CM:  begin s.azi = 1'b1; s.nul = 1'b1; end
        endcase
        return s;
    endfunction

    // mid-step configuration: working stages on X, the auto-zero stage in NUL
    function automatic phases_t settled(int step);
        phases_t p = '0;
        p.sync = step == 1;
        p.pho  = 1'b1;
        for (int k = 0; k < 3; k++) p.stage[k] = settled_stage(role(step, k));
        return p;
    endfunction

    // step 1 with stage C shorted in place of NUL
    function automatic phases_t reset_phases();
        phases_t p = settled(1);
        p.stage[STAGE_C].nul = 1'b0;
        p.stage[STAGE_C].sht = 1'b1;
        return p;
    endfunction

    // ---------------------------------------------------------------- one stage at half tick h
    // A stage that changes role at a boundary, from its configuration just before h0:
    //   h1  gate switches and NUL open, SHT closes if it leaves a working role
    //   h2  AMP opens (old working role), SHT closes (old auto-zero role), new gate closes
    //   h3  AMP closes and SHT opens (new working role)
    //   h4  IN opens, h5 AZI closes (auto-zero at input CM passes through IN first)
    // The step's auto-zero stage, moved or not: SHT opens at h6, NUL is closed h7..h60.
    function automatic stage_t stage_phases(role_t old_role, role_t new_role, bit moved, int h,
                                            stage_t origin);
        stage_t s = origin;

        if (moved) begin
            if (h >= 1) begin
                {s.in, s.fbk, s.azi, s.azf, s.nul} = '0;
                if (working(old_role)) s.sht = 1'b1;
            end
            if (h >= 2) begin
                s.sht = 1'b1;
                if (working(old_role)) s.amp = 1'b0;
                case (new_role)
                    INPUT:     s.in  = 1'b1;
                    FEEDBACK:  s.fbk = 1'b1;
                    AZ_AT_REF: s.azf = 1'b1;
                    AZ_AT_CM:  begin s.in = h <= 3; s.azi = h >= 5; end
                endcase
            end
            if (h >= 3 && working(new_role)) begin
                s.amp = 1'b1;
                s.sht = 1'b0;
            end
        end

        if (!working(new_role)) begin
            if (h >= 6) s.sht = 1'b0;
            if (h >= 7) s.nul = h <= 60;
        end
        return s;
    endfunction

    // ---------------------------------------------------------------- the whole vector
    // prev == cur: no boundary in this step (after reset or on resuming a held state).
    // origin: the configuration at the start of the step's count.
    function automatic phases_t phases(int prev, int cur, int h, phases_t origin);
        phases_t p;
        bit      boundary = prev != cur;

        p.sync = cur == 1;
        p.pho  = !(boundary && h <= 4);
        p.phd  = boundary && h >= 1 && h <= 3;
        for (int k = 0; k < 3; k++)
            p.stage[k] = stage_phases(role(prev, k), role(cur, k),
                                      boundary && role(prev, k) != role(cur, k), h,
                                      origin.stage[k]);
        return p;
    endfunction

    // rotation: the previous step ended with its auto-zero stage's NUL already open
    function automatic phases_t rotation_phases(int cur, int h);
        int      prev   = cur == 1 ? STEPS : cur - 1;
        phases_t origin = settled(prev);
        origin.stage[az_stage(prev)].nul = 1'b0;
        return phases(prev, cur, h, origin);
    endfunction

    // ---------------------------------------------------------------- the count
    typedef struct {
        int      prev;
        int      cur;
        int      h;
        bit      held;
        phases_t origin;
    } count_t;

    function automatic count_t reset_count();
        count_t c;
        c.prev   = 1;
        c.cur    = 1;
        c.h      = 2;
        c.held   = 1'b0;
        c.origin = reset_phases();
        return c;
    endfunction

    function automatic phases_t count_phases(count_t c);
        return phases(c.prev, c.cur, c.h, c.origin);
    endfunction

    function automatic count_t start_step(count_t c, int step, int h);
        c.origin = count_phases(c);
        c.prev   = c.cur;
        c.cur    = step;
        c.h      = h;
        return c;
    endfunction

    // One half tick on, with the request taken at TEST/TS.
    //   held state other than the present step: a boundary to it, unless one is under way
    //     (h0..h4), in which case the request waits for that boundary's h5
    //   held present step: count to h60 and stop; from h61..h63 go back to h6, which has the
    //     same configuration, so that NUL closes again at h7
    //   TEST falls at h7 or later: the held step runs again from h2 with no boundary
    function automatic count_t next_half_tick(count_t c, bit test, logic [2:0] ts);
        int target   = held_step(ts);
        bit boundary = c.prev != c.cur && c.h <= 4;

        if (test) begin
            if (target != c.cur && !boundary) c = start_step(c, target, 0);
            else if (target != c.cur)         c.h++;
            else if (c.h >= 61)               c = start_step(c, c.cur, 6);
            else if (c.h < 60)                c.h++;
            c.held = 1'b1;
        end else if (c.held && c.h >= 7) begin
            c = start_step(c, c.cur, 2);
            c.held = 1'b0;
        end else begin
            if (c.h == HALF_TICKS - 1) c = start_step(c, next_step(c.cur), 0);
            else                       c.h++;
            c.held = 1'b0;
        end
        return c;
    endfunction

    // ---------------------------------------------------------------- TEST/TS requests
    // Sampled on rising edges. A bundle is taken once two successive samples agree, so a
    // value seen on one edge only is never taken.
    typedef struct packed {
        logic       test;
        logic [2:0] ts;
    } request_t;

    typedef struct packed {
        request_t first, second, third, taken;
    } request_sync_t;

    function automatic request_sync_t sample_request(request_sync_t r, request_t pins);
        if (r.second == r.third) r.taken = r.third;
        r.third  = r.second;
        r.second = r.first;
        r.first  = pins;
        return r;
    endfunction

endpackage
