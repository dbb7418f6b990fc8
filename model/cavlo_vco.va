`include "constants.vams"
`include "disciplines.vams"

`define SWING_POINTS 32
`define ROUNDS 4

module cavlo_vco(vtune, b2, b1, b0, div, freq, amp, idd, vss);
    inout vtune, b2, b1, b0, div, freq, amp, idd, vss;
    electrical vtune, b2, b1, b0, div, freq, amp, idd, vss;
    electrical phase; // divided clock, in cycles

    // SUPPLY
    parameter real vdd = 1.8 from (0:inf);

    // INDUCTOR, DIFFERENTIAL
    parameter real l = 6.25e-9 from (0:inf);
    parameter real rs = 8.0 from [0:inf);

    // FIXED CAPACITANCE PER BAND CODE, DIFFERENTIAL
    parameter real c_code0 = 345e-15 from (0:inf);
    parameter real c_code1 = 369e-15 from (0:inf);
    parameter real c_code2 = 397e-15 from (0:inf);
    parameter real c_code3 = 421e-15 from (0:inf);
    parameter real c_code4 = 454e-15 from (0:inf);
    parameter real c_code5 = 478e-15 from (0:inf);
    parameter real c_code6 = 506e-15 from (0:inf);
    parameter real c_code7 = 530e-15 from (0:inf);

    // OFF SLICES OVER THE SWING
    // An off slice loses capacitance with the square of the swing. c_bank_swing is
    // the loss with every slice off at the swing a_pair, shared by binary weight.
    parameter real c_bank_swing = -1.5e-15;

    // PARALLEL LOSS BESIDE THE INDUCTOR, PER BANK SLICE
    parameter real g_loss = 15e-6 from [0:inf);
    parameter real g_bit0 = 5e-6 from [0:inf);
    parameter real g_bit1 = 15e-6 from [0:inf);
    parameter real g_bit2 = 35e-6 from [0:inf);

    // CROSS-COUPLED PAIR
    // The fundamental of the pair's differential current approaches
    // current_ratio * i_tail as the swing grows past a_knee. Its describing-function
    // capacitance, with the growth of the buffer's input capacitance over the swing, is a
    // parabola in the swing about a_pair, and a line in frequency about f_pair.
    parameter real c_pair = 168e-15 from [0:inf);
    parameter real c_pair_slope = -4e-15; // F/V
    parameter real c_pair_curve = 8e-15; // F/V^2
    parameter real c_pair_freq = 8e-24; // F/Hz
    parameter real a_pair = 1.0 from (0:inf);
    parameter real f_pair = 2.44e9 from (0:inf);
    parameter real i_tail = 1e-3 from (0:inf);
    parameter real current_ratio = 1.0 from (0:inf);
    parameter real a_knee = 0.2 from [0:inf);
    parameter real harmonic_weight = 0.003 from [0:inf); // sum of n/(n^2-1) (I_n/I_1)^2 over odd n

    // VARACTOR C-V, DIFFERENTIAL
    // Two steps against the gate's overdrive on VTUNE, which the body effect of VTUNE
    // stretches: the channel's onset, and its slow approach to the oxide capacitance.
    parameter real c_var_min = 25e-15 from (0:inf);
    parameter real c_var_step1 = 65e-15 from [0:inf);
    parameter real v_var1 = 0.5;
    parameter real v_var_width1 = 0.2 from (0:inf);
    parameter real c_var_step2 = 10e-15 from [0:inf);
    parameter real v_var2 = 0.9;
    parameter real v_var_width2 = 0.4 from (0:inf);
    parameter real var_body = 0.15 from [0:1);
    parameter integer swing_average = 1 from [0:1];

    // SUPPLY CURRENT, OSCILLATING
    parameter real i_supply = 1.4e-3 from [0:inf);

    real code, bit0, bit1, bit2, c_fixed, g_parallel, v_tune, overdrive, theta;
    real f, w0, r_p, a, c_var, c_swing, c_bank, c_total, q_loaded;
    integer k, round;

    analog function real step;
        input x, height, middle, width;
        real x, height, middle, width;
        step = 0.5 * height * (1 + tanh((x - middle) / width));
    endfunction

    analog begin
        // BAND CODE
        bit2 = V(b2, vss) > 0.5 * vdd;
        bit1 = V(b1, vss) > 0.5 * vdd;
        bit0 = V(b0, vss) > 0.5 * vdd;
        code = 4 * bit2 + 2 * bit1 + bit0;
        case (code)
            0: c_fixed = c_code0;
            1: c_fixed = c_code1;
            2: c_fixed = c_code2;
            3: c_fixed = c_code3;
            4: c_fixed = c_code4;
            5: c_fixed = c_code5;
            6: c_fixed = c_code6;
            default: c_fixed = c_code7;
        endcase
        g_parallel = g_loss + bit0 * g_bit0 + bit1 * g_bit1 + bit2 * g_bit2;
        v_tune = V(vtune, vss);

        // Amplitude and frequency depend on each other through Rp and the
        // varactor, weakly, so a few rounds from a first guess settle both.
        f = 1 / (2 * `M_PI * sqrt(l * (c_fixed + c_pair + c_var_min)));
        for (round = 0; round < `ROUNDS; round = round + 1) begin
            // LOADED RP AND AMPLITUDE
            r_p = 1 / (rs / (pow(rs, 2) + pow(2 * `M_PI * f * l, 2)) + g_parallel);
            a = max(current_ratio * i_tail * r_p - a_knee, 0);

            // VARACTOR OVER THE SWING
            // The gates sit at the tank's DC level, VDD, and each swings by a/2.
            // The fundamental of the charge weights C(v) with sin^2 over one cycle.
            // Points at theta and 2 pi - theta have the same cos and sin^2, so the
            // first half of the cycle is summed with twice the weight.
            if (swing_average) begin
                c_var = 0;
                for (k = 0; k < `SWING_POINTS / 2; k = k + 1) begin
                    theta = 2 * `M_PI * (k + 0.5) / `SWING_POINTS;
                    overdrive = vdd + 0.5 * a * cos(theta) - (1 + var_body) * v_tune;
                    c_var = c_var + 4.0 / `SWING_POINTS * pow(sin(theta), 2)
                            * (c_var_min + step(overdrive, c_var_step1, v_var1, v_var_width1)
                               + step(overdrive, c_var_step2, v_var2, v_var_width2));
                end
            end else begin
                overdrive = vdd - (1 + var_body) * v_tune;
                c_var = c_var_min + step(overdrive, c_var_step1, v_var1, v_var_width1)
                        + step(overdrive, c_var_step2, v_var2, v_var_width2);
            end

            // PAIR OVER THE SWING
            c_swing = c_pair + c_pair_slope * (a - a_pair) + c_pair_curve * pow(a - a_pair, 2)
                      + c_pair_freq * (f - f_pair);

            // OFF SLICES OVER THE SWING
            c_bank = c_fixed + c_bank_swing * (7 - code) / 7 * pow(a / a_pair, 2);

            // ZERO-PHASE FREQUENCY WITH THE INDUCTOR'S SERIES RESISTANCE
            c_total = c_bank + c_swing + c_var;
            w0 = sqrt(1 / (l * c_total) - pow(rs / l, 2));

            // HARMONIC SHIFT
            q_loaded = r_p / (w0 * l);
            f = w0 / (2 * `M_PI) * (1 - harmonic_weight / (2 * pow(q_loaded, 2)));
        end

        // OUTPUTS
        V(freq, vss) <+ 1e-9 * f;
        V(amp, vss) <+ a;
        V(idd, vss) <+ 1e3 * i_supply;

        // DIVIDE-BY-32 CLOCK
        // The phase node is held at zero in the operating point, where ddt() is zero, and integrates after it.
        I(phase, vss) <+ ddt(V(phase, vss));
        I(phase, vss) <+ ($abstime > 0) ? -f / 32 : V(phase, vss);
        V(div, vss) <+ 0.5 * vdd * (1 + sin(2 * `M_PI * V(phase, vss)));
    end
endmodule
