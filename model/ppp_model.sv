// -----------------------------------------------------------------------------
// ppp_model.sv  real-number model of the rotating amplifier
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ppp_model;
    import ppp_sequence::*;

    // ---------------------------------------------------------------- parameters
    // From the block runs (python/model_bench.py), SI units. Stage k auto-zeroed at REF
    // works next as feedback stage, and auto-zeroed at the input CM as input stage, so
    // each stage is described by its transconductance and residual offset in each place.
    real gm_cm   [3];   // transconductance with its gates at the input CM (S)
    real gm_ref  [3];   // transconductance with its gates at REF (S)
    real os_cm   [3];   // residual offset after auto-zero at the input CM (V)
    real os_ref  [3];   // residual offset after auto-zero at REF, as feedback stage (V)
    real cg      [3];   // capacitance of the stage's sense gate with FB on it (F)
    real loop    [6];   // loop gain beta*A_OL of held state n at DC
    real fc      [6];   // loop crossover of held state n (Hz)
    real cout    [6];   // capacitance at OUT, held state n (F)
    real beta    [6];   // FB over OUT, held state n
    real vin;           // test input, applied as +vin and -vin (V)

    // ---------------------------------------------------------------- timing
    // At a boundary the gate switches close at h2 and PHO closes at h5.
    localparam int H_GATE = 2;
    localparam int H_PHO  = 5;
    localparam real STEP_S = HALF_TICKS * HALF_TICK_NS * 1.0e-9;
    localparam real HOLD_S = (H_PHO - H_GATE) * HALF_TICK_NS * 1.0e-9;

    // ---------------------------------------------------------------- results
    real gain    [6];   // FB-REF over the input, held state n
    real fb_zero [6];   // FB-REF at zero input, held state n (V)
    real fb_pos  [6];   // FB-REF at +vin, held state n (V)
    real loss    [6];   // share of step n's FB average lost at its boundary

    // ---------------------------------------------------------------- equations
    // Held state n, input stage i, feedback stage f. The summing nodes balance
    //   gm_i(CM) (vd - os_i(CM)) = gm_f(REF) (FB - REF - os_f(REF))
    // and the finite loop gain T leaves T/(1+T) of it.
    function automatic real fb(int n, real vd);
        int  i, f;
        real t;
        i = input_stage(n);
        f = feedback_stage(n);
        t = loop[n - 1];
        return t / (1.0 + t) * (gm_cm[i] / gm_ref[f] * (vd - os_cm[i]) + os_ref[f]);
    endfunction

    // A stage that takes the feedback role comes from auto-zero at REF, so at h2 its sense
    // gate moves from REF to FB and draws cg (FB - REF) from the tap. With PHO open that
    // charge comes out of OUT's capacitance, so FB is low by beta cg/cout of itself until
    // PHO closes and the loop restores it with its own time constant.
    function automatic real boundary_loss(int n);
        int  f, previous;
        f = feedback_stage(n);
        previous = feedback_stage(n == 1 ? STEPS : n - 1);
        if (f == previous) return 0.0;
        return beta[n - 1] * cg[f] / cout[n - 1]
               * (HOLD_S + 1.0 / (2.0 * 3.141592653589793 * fc[n - 1])) / STEP_S;
    endfunction

    // Mismatch of stage k against stage j at REF, as a fraction.
    function automatic real delta(int k, int j);
        return gm_ref[k] / gm_ref[j] - 1.0;
    endfunction

    // ---------------------------------------------------------------- parameter file
    // whole decimal number, optional sign and exponent
    function automatic bit is_number(string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
        while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
            while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    // whitespace-separated words of a line
    function automatic void split(string line, ref string words [$]);
        int first;
        words = {};
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line.getc(i) inside {" ", "\t", "\n", "\r"}) begin
                if (first >= 0) words.push_back(line.substr(first, i - 1));
                first = -1;
            end else if (first < 0) begin
                first = i;
            end
        end
    endfunction

    task automatic require(string name, real value, bit ok, string rule);
        if (!ok) $fatal(1, "ppp_model: %s = %g %s", name, value, rule);
    endtask

    task automatic read_parameters(input string path);
        int    fd, number;
        string line, name, text;
        string words [$];
        real   value;
        bit    seen [string];
        string stage [3] = '{"a", "b", "c"};
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ppp_model: can't open %s", path);
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            split(line, words);
            if (words.size() == 0) continue;
            if (words.size() != 2) $fatal(1, "ppp_model: line %0d of %s is not one name and one value", number, path);
            name = words[0];
            text = words[1];

            // Checked whole before conversion, because the conversion stops at the first
            // stray character (1.2.3e-4 would read as 1.2).
            if (!is_number(text)) $fatal(1, "ppp_model: %s = '%s' is not a number (line %0d of %s)",
                                          name, text, number, path);
            value = text.atoreal();
            if (value != value || (value != 0.0 && value * 2.0 == value))
                $fatal(1, "ppp_model: %s = %s is not finite (line %0d of %s)", name, text, number, path);

            case (name)
                "gm_cm_a":  gm_cm[0] = value;   "gm_cm_b":  gm_cm[1] = value;   "gm_cm_c":  gm_cm[2] = value;
                "gm_ref_a": gm_ref[0] = value;  "gm_ref_b": gm_ref[1] = value;  "gm_ref_c": gm_ref[2] = value;
                "os_cm_a":  os_cm[0] = value;   "os_cm_b":  os_cm[1] = value;   "os_cm_c":  os_cm[2] = value;
                "os_ref_a": os_ref[0] = value;  "os_ref_b": os_ref[1] = value;  "os_ref_c": os_ref[2] = value;
                "cg_a": cg[0] = value;  "cg_b": cg[1] = value;  "cg_c": cg[2] = value;
                "loop_1": loop[0] = value;  "loop_2": loop[1] = value;  "loop_3": loop[2] = value;
                "loop_4": loop[3] = value;  "loop_5": loop[4] = value;  "loop_6": loop[5] = value;
                "crossover_1": fc[0] = value;  "crossover_2": fc[1] = value;  "crossover_3": fc[2] = value;
                "crossover_4": fc[3] = value;  "crossover_5": fc[4] = value;  "crossover_6": fc[5] = value;
                "cout_1": cout[0] = value;  "cout_2": cout[1] = value;  "cout_3": cout[2] = value;
                "cout_4": cout[3] = value;  "cout_5": cout[4] = value;  "cout_6": cout[5] = value;
                "beta_1": beta[0] = value;  "beta_2": beta[1] = value;  "beta_3": beta[2] = value;
                "beta_4": beta[3] = value;  "beta_5": beta[4] = value;  "beta_6": beta[5] = value;
                "vin": vin = value;
                default: $fatal(1, "ppp_model: unknown parameter %s", name);
            endcase
            if (seen.exists(name)) $fatal(1, "ppp_model: %s given twice", name);
            seen[name] = 1;
        end
        $fclose(fd);
        if (seen.num() != 40) $fatal(1, "ppp_model: %0d of 40 parameters in %s", seen.num(), path);

        // physical ranges
        for (int k = 0; k < 3; k++) begin
            require({"gm_cm_", stage[k]}, gm_cm[k], gm_cm[k] > 0.0, "is not a positive transconductance");
            require({"gm_ref_", stage[k]}, gm_ref[k], gm_ref[k] > 0.0, "is not a positive transconductance");
            require({"cg_", stage[k]}, cg[k], cg[k] >= 0.0, "is a negative capacitance");
        end
        for (int n = 0; n < STEPS; n++) begin
            require($sformatf("loop_%0d", n + 1), loop[n], loop[n] > 0.0, "is not a positive loop gain");
            require($sformatf("crossover_%0d", n + 1), fc[n], fc[n] > 0.0, "is not a positive frequency");
            require($sformatf("cout_%0d", n + 1), cout[n], cout[n] > 0.0, "is not a positive capacitance");
            require($sformatf("beta_%0d", n + 1), beta[n], beta[n] > 0.0 && beta[n] <= 1.0,
                    "lies outside 0 to 1 (FB is a tap of OUT)");
        end
        require("vin", vin, vin > 0.0, "is not a positive input");
    endtask

    // ---------------------------------------------------------------- the cycle
    real   avg_gain, avg_zero, cm_term, residual, ripple, loop_term, boundary_term;
    string path;

    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "ppp_model: +params=FILE missing");
        read_parameters(path);

        // Six steps of equal length: the DEM average is the mean over the steps, each its
        // held state less what its boundary costs.
        avg_gain = 0.0;
        avg_zero = 0.0;
        boundary_term = 0.0;
        for (int n = 1; n <= STEPS; n++) begin
            fb_pos[n - 1]  = fb(n, vin);
            gain[n - 1]    = (fb(n, vin) - fb(n, -vin)) / (2.0 * vin);
            fb_zero[n - 1] = (fb(n, vin) + fb(n, -vin)) / 2.0;
            loss[n - 1]    = boundary_loss(n);
            avg_gain += gain[n - 1] * (1.0 - loss[n - 1]) / STEPS;
            avg_zero += fb_zero[n - 1] / STEPS;
            boundary_term -= loss[n - 1] / STEPS;
        end

        // Parts of the gain error. Over a cycle each stage is input twice and feedback
        // twice, so the mismatches leave only their second order: for two stages with
        // delta = gm_A/gm_B - 1 the average of (1 + delta) and 1/(1 + delta) is
        // 1 + delta^2/2 (Sakunia, "Ping-Pong-Pang Instrumentation Amplifier", 1.6).
        cm_term = 0.0;
        for (int k = 0; k < 3; k++) cm_term += (gm_cm[k] / gm_ref[k] - 1.0) / 3.0;
        residual = (delta(0, 1) ** 2 + delta(1, 2) ** 2 + delta(2, 0) ** 2) / 6.0;
        loop_term = 0.0;
        for (int n = 0; n < STEPS; n++) loop_term -= 1.0 / (1.0 + loop[n]) / STEPS;

        // OUT's step from state to state at +vin, about the cycle average (gain 10)
        ripple = 0.0;
        for (int n = 0; n < STEPS; n++) begin
            real d;
            d = 10.0 * (fb_pos[n] - (avg_gain * vin + avg_zero));
            if (d < 0.0) d = -d;
            if (d > ripple) ripple = d;
        end

        $display("model_gain_err_pct = %.6f", (avg_gain - 1.0) * 100.0);
        $display("model_offset_uv = %.4f", avg_zero / avg_gain * 1.0e6);
        $display("model_cm_term_pct = %.6f", cm_term * 100.0);
        $display("model_dem_residual_pct = %.6f", residual * 100.0);
        $display("model_loop_term_pct = %.6f", loop_term * 100.0);
        $display("model_boundary_term_pct = %.6f", boundary_term * 100.0);
        $display("model_ripple_mv = %.4f", ripple * 1.0e3);
        for (int n = 1; n <= STEPS; n++)
            $display("model_held_gain_%0d = %.6f", n, gain[n - 1]);
        $display("model_mm_ab_pct = %.5f", delta(0, 1) * 100.0);
        $display("model_mm_bc_pct = %.5f", delta(1, 2) * 100.0);
        $display("model_mm_ca_pct = %.5f", delta(2, 0) * 100.0);
        $finish;
    end
endmodule
