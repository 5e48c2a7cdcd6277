`include "constants.vams"
`include "disciplines.vams"

module beiquad_ring(fin, band3, band2, band1, band0, dac5, dac4, dac3, dac2, dac1, dac0, temp, inj,
                    quad1, quad0, code4, code3, code2, code1, code0, theta, fring, samp, ratio);
    input fin, band3, band2, band1, band0, dac5, dac4, dac3, dac2, dac1, dac0, temp, inj,
          quad1, quad0, code4, code3, code2, code1, code0;
    output theta, fring, samp, ratio;
    electrical fin, band3, band2, band1, band0, dac5, dac4, dac3, dac2, dac1, dac0, temp, inj,
               quad1, quad0, code4, code3, code2, code1, code0, theta, fring, samp, ratio;

    // f0 at DAC 32 and the reference temperature, by band
    parameter real f0_b0 = 360e6 from (0:inf);
    parameter real f0_b1 = 380e6 from (0:inf);
    parameter real f0_b2 = 400e6 from (0:inf);
    parameter real f0_b3 = 420e6 from (0:inf);
    parameter real f0_b4 = 440e6 from (0:inf);
    parameter real f0_b5 = 460e6 from (0:inf);
    parameter real f0_b6 = 480e6 from (0:inf);
    parameter real f0_b7 = 500e6 from (0:inf);
    parameter real f0_b8 = 540e6 from (0:inf);
    parameter real f0_b9 = 560e6 from (0:inf);
    parameter real f0_b10 = 590e6 from (0:inf);
    parameter real f0_b11 = 620e6 from (0:inf);
    parameter real f0_b12 = 660e6 from (0:inf);
    parameter real f0_b13 = 720e6 from (0:inf);
    parameter real f0_b14 = 800e6 from (0:inf);
    parameter real f0_b15 = 900e6 from (0:inf);

    // DAC law f0(d)/f0(32) = 1 + g1 (d - 32) + g2 (d - 32)^2 at bands 0, 8 and 15
    parameter real g1_low = 3.5e-3;
    parameter real g1_mid = 3.5e-3;
    parameter real g1_high = 3.5e-3;
    parameter real g2_low = 0;
    parameter real g2_mid = 0;
    parameter real g2_high = 0;
    parameter real gain_slope = 0;

    // relative f0 slope over temperature at bands 0, 8 and 15
    parameter real kt_low = 0;
    parameter real kt_mid = 0;
    parameter real kt_high = 0;
    parameter real tref = 27;

    // half the width between the lock edges, the detuning at their centre, the locking range that the slope of
    // the locked phase in the middle gives, and their slopes
    parameter real lock = 0.08 from (0:inf);
    parameter real lock_slope = 0;
    parameter real centre = 0;
    parameter real centre_slope = 0;
    parameter real middle = 0.08 from (0:inf);
    parameter real middle_slope = 0;

    // sampler crossing of index cross_index in radians of theta at tref, steps and drift in time
    parameter real crossing = 0;
    parameter integer cross_index = 0 from [0:127];
    parameter integer cross_sign = 1 from [-1:1] exclude 0;
    parameter real phase_step = 0.04908738521234052;
    parameter real cross_drift = 0;

    // theta relaxes to hold_phase while injection is held
    parameter real hold_time = 10e-9 from (0:inf);
    parameter real hold_phase = 0;

    real b, d, t, f32, g1, g2, kt, f0, x, detune, range, mid, en, p, alpha, phase, rate, share, steep, bend, pull;

    analog begin
        b = 8 * (V(band3) > 0.5) + 4 * (V(band2) > 0.5) + 2 * (V(band1) > 0.5) + (V(band0) > 0.5);
        d = 32 * (V(dac5) > 0.5) + 16 * (V(dac4) > 0.5) + 8 * (V(dac3) > 0.5) + 4 * (V(dac2) > 0.5)
            + 2 * (V(dac1) > 0.5) + (V(dac0) > 0.5);
        p = 64 * (V(quad1) > 0.5) + 32 * (V(quad0) > 0.5) + 16 * (V(code4) > 0.5) + 8 * (V(code3) > 0.5)
            + 4 * (V(code2) > 0.5) + 2 * (V(code1) > 0.5) + (V(code0) > 0.5);
        t = V(temp) - tref;
        en = V(inj);
        if (en < 0) en = 0;
        if (en > 1) en = 1;

        case (b)
            0: f32 = f0_b0;
            1: f32 = f0_b1;
            2: f32 = f0_b2;
            3: f32 = f0_b3;
            4: f32 = f0_b4;
            5: f32 = f0_b5;
            6: f32 = f0_b6;
            7: f32 = f0_b7;
            8: f32 = f0_b8;
            9: f32 = f0_b9;
            10: f32 = f0_b10;
            11: f32 = f0_b11;
            12: f32 = f0_b12;
            13: f32 = f0_b13;
            14: f32 = f0_b14;
            default: f32 = f0_b15;
        endcase

        // band interpolation of the DAC law and the temperature slope
        if (b <= 8) begin
            share = b / 8.0;
            g1 = g1_low + share * (g1_mid - g1_low);
            g2 = g2_low + share * (g2_mid - g2_low);
            kt = kt_low + share * (kt_mid - kt_low);
        end else begin
            share = (b - 8) / 7.0;
            g1 = g1_mid + share * (g1_high - g1_mid);
            g2 = g2_mid + share * (g2_high - g2_mid);
            kt = kt_mid + share * (kt_high - kt_mid);
        end
        x = d - 32;
        f0 = f32 * (1 + kt * t) * (1 + g1 * (1 + gain_slope * t) * x + g2 * x * x);

        detune = 1 - 1e9 * V(fin) / (2 * f0);
        range = lock * (1 + lock_slope * t);
        mid = centre + centre_slope * t;

        // Adler's sin 2 theta bent by a third harmonic, so that the slope in the middle is the middle range's and
        // the peaks, at theta = 45 deg, are the edges
        steep = middle * (1 + middle_slope * t) / range;
        if (steep < 0.3) steep = 0.3;
        if (steep > 1.45) steep = 1.45;
        bend = (1 - steep) / (3 + steep);

        phase = V(theta);
        pull = range * (sin(2 * phase) - bend * sin(6 * phase)) / (1 + bend);
        rate = 2 * `M_PI * f0 * (detune - mid - pull);

        // the phase and its rate in ns, so that the state's terms are of order one
        I(theta) <+ 1e-9 * ddt(V(theta));
        I(theta) <+ -1e-9 * (en * rate - (1 - en) * (phase - hold_phase) / hold_time);

        V(fring) <+ 1e-9 * f0 * (1 - en * (mid + pull));

        alpha = crossing + cross_sign * phase_step * (p - cross_index) + `M_PI * 1e9 * V(fin) * cross_drift * t;
        V(samp) <+ sin(phase - alpha);
        V(ratio) <+ detune / range;
    end
endmodule
