// keiro-vref real-number model

module keiro_vref_model #(
    parameter string PARAMS = ""
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic [3:0] code,
    input  logic       half,
    input  logic [2:0] tctrim,
    input  real        vtest,
    input  logic       test_en,
    input  logic       strobe,
    output real        vref,
    output logic       cmp
);

    localparam real K_OVER_Q = 8.617333262e-5;
    localparam real KELVIN   = 273.15;

    // String lengths in units of res_unit, as in the netlist
    localparam real R2_UNITS      = 105.0;
    localparam real R1_BASE_UNITS = 10.0;
    localparam real R1_TOP_UNITS  = 11.75;
    localparam real ROUT_UNITS    = 47.0;
    localparam real QUARTER       = 0.25;

    // Block-run parameters, all read from the parameter file
    real t0_c;
    real ru_ohm, ru_a1_per_c, ru_a2_per_c2;
    real is0_a, xti, eg_v, ideality;
    real ratio_eff, ratio_tc_per_c;
    real vos0_v, vos_tc_v_per_c;
    real mirror_e2, mirror_e3, mirror_g_per_v, mirror_vdd_v;

    // Deviations of one part from the corner, zero unless a testbench sets them
    real part_vos_v    = 0.0;
    real part_mirror   = 0.0;
    real cmp_offset_v  = 0.0;

    // Solution of the last call, for testbenches that print the core's state
    real sol_i1, sol_iq1, sol_iq2, sol_va, sol_vt, sol_vb;

    localparam int NKEYS = 16;
    localparam int Q2_STEPS = 60;
    localparam int LEG_STEPS = 56;

    bit             loaded = 1'b0;
    bit [NKEYS-1:0] seen;
    real            values [NKEYS];
    int             refresh = 0;

    // Load the parameter file
    // A model without its parameters has no meaning, so every failure here stops the run.
    task automatic load(input string file);
        integer fd, count, lineno, index;
        string  line, name;
        real    value;

        if (file == "")
            $fatal(1, "keiro_vref_model: no parameter file; give +keiro_params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "keiro_vref_model: cannot open parameter file %s", file);
        seen = '0;
        lineno = 0;

        while (!$feof(fd)) begin
            line = "";
            count = $fgets(line, fd);
            lineno = lineno + 1;
            if (count == 0) continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0) continue;
            if (name.substr(0, 0) == "#") continue;
            if (count != 2)
                $fatal(1, "keiro_vref_model: %s line %0d: expected 'name value': %s", file, lineno, line);
            index = -1;
            for (int k = 0; k < NKEYS; k++)
                if (name == key_name(k)) index = k;
            if (index < 0)
                $fatal(1, "keiro_vref_model: %s line %0d: unknown parameter %s", file, lineno, name);
            if (seen[index])
                $fatal(1, "keiro_vref_model: %s sets %s twice", file, name);
            seen[index]  = 1'b1;
            values[index] = value;
        end
        $fclose(fd);

        for (int k = 0; k < NKEYS; k++)
            if (!seen[k]) $fatal(1, "keiro_vref_model: %s lacks parameter %s", file, key_name(k));
        t0_c           = values[0];
        ru_ohm         = values[1];
        ru_a1_per_c    = values[2];
        ru_a2_per_c2   = values[3];
        is0_a          = values[4];
        xti            = values[5];
        eg_v           = values[6];
        ideality       = values[7];
        ratio_eff      = values[8];
        vos0_v         = values[9];
        vos_tc_v_per_c = values[10];
        mirror_e2      = values[11];
        mirror_e3      = values[12];
        mirror_g_per_v = values[13];
        mirror_vdd_v   = values[14];
        ratio_tc_per_c = values[15];
        if (!(ru_ohm > 0.0) || !(is0_a > 0.0) || !(ideality > 0.0) || !(ratio_eff > 1.0))
            $fatal(1, "keiro_vref_model: %s: ru_ohm, is0_a and ideality must be positive and ratio_eff above 1", file);
        loaded = 1'b1;
    endtask

    function automatic string key_name(input int index);
        case (index)
            0: return "t0_c";          1: return "ru_ohm";        2: return "ru_a1_per_c";
            3: return "ru_a2_per_c2";  4: return "is0_a";         5: return "xti";
            6: return "eg_v";          7: return "ideality";      8: return "ratio_eff";
            9: return "vos0_v";        10: return "vos_tc_v_per_c"; 11: return "mirror_e2";
            12: return "mirror_e3";    13: return "mirror_g_per_v"; 14: return "mirror_vdd_v";
            default: return "ratio_tc_per_c";
        endcase
    endfunction

    // Unit resistor, R(T) = Ru (1 + a1 dT + a2 dT^2)
    function automatic real r_unit(input real t_c);
        real dt;
        dt = t_c - t0_c;
        return ru_ohm * (1.0 + ru_a1_per_c * dt + ru_a2_per_c2 * dt * dt);
    endfunction

    // Saturation current, IS(T) = IS0 (T/T0)^XTI exp(EG/VT0 - EG/VT)
    function automatic real sat_current(input real t_c);
        real t, t0;
        t  = t_c + KELVIN;
        t0 = t0_c + KELVIN;
        return is0_a * ((t / t0) ** xti) * $exp(eg_v / (K_OVER_Q * t0) - eg_v / (K_OVER_Q * t));
    endfunction

    // Effective area ratio of the eight Q2 to Q1, Neff (1 + b dT)
    function automatic real area_ratio(input real t_c);
        return ratio_eff * (1.0 + ratio_tc_per_c * (t_c - t0_c));
    endfunction

    // VBE of Q1 and of the eight Q2 at emitter current i
    function automatic real vbe(input real i, input real t_c, input real area);
        return ideality * K_OVER_Q * (t_c + KELVIN) * $ln(i / (area * sat_current(t_c)));
    endfunction

    // Q2 current where VBE2 + IQ2 R1 meets the tap voltage
    // Newton in ln(I) from I = v_tap / r1, which lies above the root. The function is convex
    // and rising in ln(I), so the steps fall monotonically onto the root.
    function automatic real q2_current(input real v_tap, input real r1, input real t_c);
        real x, step, i, n_vt, ln_is;
        if (!(v_tap > 0.0)) return 0.0;
        n_vt  = ideality * K_OVER_Q * (t_c + KELVIN);
        ln_is = $ln(area_ratio(t_c) * sat_current(t_c));
        x = $ln(v_tap / r1);
        for (int k = 0; k < Q2_STEPS; k++) begin
            i = $exp(x);
            step = (n_vt * (x - ln_is) + i * r1 - v_tap) / (n_vt + i * r1);
            x = x - step;
            if (step < 1e-13 && step > -1e-13) break;
        end
        return $exp(x);
    endfunction

    // Leg b current less the mirror's copy of leg a, for a given Q1 current
    function automatic real leg_error(input real iq1, input real t_c, input int tc);
        real ru, r2, r1, r1_top, va, vt, vb, iq2, i1, i2;
        ru     = r_unit(t_c);
        r2     = R2_UNITS * ru;
        r1     = (R1_BASE_UNITS + QUARTER * tc) * ru;
        r1_top = R1_TOP_UNITS * ru;
        va  = vbe(iq1, t_c, 1.0);
        vt  = va - (vos0_v + vos_tc_v_per_c * (t_c - t0_c) + part_vos_v);
        iq2 = q2_current(vt, r1, t_c);
        vb  = vt + iq2 * (r1_top - r1);
        i1  = va / r2 + iq1;
        i2  = vb / r2 + iq2;
        sol_i1 = i1; sol_iq1 = iq1; sol_iq2 = iq2; sol_va = va; sol_vt = vt; sol_vb = vb;
        return i2 - i1 * (1.0 + mirror_e2);
    endfunction

    // Solve the core for leg a's current
    // Below the working point leg b carries more than the mirror's copy of leg a, above it
    // less; the zero-current state lies below the bracket. The bracket starts at 0.1 uA,
    // because with 3 mV of op-amp offset a second crossing appears near 10 nA.
    function automatic real solve_core(input real t_c, input int tc);
        real lo, hi, mid;
        lo = 1e-7;
        hi = 1e-4;
        if (leg_error(lo, t_c, tc) <= 0.0 || leg_error(hi, t_c, tc) >= 0.0) begin
            $error("keiro_vref_model: no working point at %0.2f C and TC code %0d", t_c, tc);
            return 0.0;
        end
        repeat (LEG_STEPS) begin
            mid = $sqrt(lo * hi);
            if (leg_error(mid, t_c, tc) > 0.0) lo = mid;
            else                               hi = mid;
        end
        void'(leg_error($sqrt(lo * hi), t_c, tc));
        return sol_i1;
    endfunction

    // Tap voltage from leg a's current
    function automatic real tap_voltage(input real i1, input real t_c, input real v_dd,
                                        input int out_code, input int half_bit);
        real i3, rtap;
        i3   = i1 * (1.0 + mirror_e3 + part_mirror) * (1.0 + mirror_g_per_v * (v_dd - mirror_vdd_v));
        rtap = (ROUT_UNITS + QUARTER * (2 * out_code + half_bit + 1)) * r_unit(t_c);
        return i3 * rtap;
    endfunction

    // Tap voltage at any point, for testbenches that predict the taps
    function automatic real solve_vref(input real t_c, input real v_dd, input int tc,
                                       input int out_code, input int half_bit);
        return tap_voltage(solve_core(t_c, tc), t_c, v_dd, out_code, half_bit);
    endfunction

    // Read the parameters at time zero
    initial begin
        string file;
        file = PARAMS;
        void'($value$plusargs("keiro_params=%s", file));
        load(file);
    end

    // Set one part's deviations from the corner
    task automatic set_part(input real vos_v, input real mirror, input real offset_v);
        part_vos_v   = vos_v;
        part_mirror  = mirror;
        cmp_offset_v = offset_v;
        refresh      = refresh + 1;
    endtask

    // Output tap
    // The core is solved again only when temperature, TC code or the part change, because a
    // search steps CODE and half many times at one point.
    real cached_temp = 0.0;
    int  cached_tc   = -1;
    int  cached_part = 0;
    real cached_i1   = 0.0;

    always @(temp_c, vdd, code, half, tctrim, loaded, refresh) begin
        if (loaded) begin
            if (cached_tc != int'(tctrim) || cached_temp != temp_c || cached_part != refresh) begin
                cached_i1   = solve_core(temp_c, int'(tctrim));
                cached_temp = temp_c;
                cached_tc   = int'(tctrim);
                cached_part = refresh;
            end
            vref = tap_voltage(cached_i1, temp_c, vdd, int'(code), int'(half));
        end else
            vref = 0.0;
    end

    // Comparator, decided on the strobe and unpowered outside test mode
    always @(posedge strobe or negedge test_en) begin
        if (!test_en) cmp <= 1'b0;
        else          cmp <= (vref > vtest + cmp_offset_v);
    end

endmodule
