`include "constants.vams"
`include "disciplines.vams"

module beiquad_trim(tu3_4, tu3_3, tu3_2, tu3_1, tu3_0, tu2_4, tu2_3, tu2_2, tu2_1, tu2_0, tu1_4, tu1_3,
    tu1_2, tu1_1, tu1_0, tu0_4, tu0_3, tu0_2, tu0_1, tu0_0, td3_4, td3_3, td3_2, td3_1, td3_0, td2_4, td2_3,
    td2_2, td2_1, td2_0, td1_4, td1_3, td1_2, td1_1, td1_0, td0_4, td0_3, td0_2, td0_1, td0_0, sel2, sel1,
    sel0, swap, level);
    input tu3_4, tu3_3, tu3_2, tu3_1, tu3_0, tu2_4, tu2_3, tu2_2, tu2_1, tu2_0, tu1_4, tu1_3, tu1_2, tu1_1,
          tu1_0, tu0_4, tu0_3, tu0_2, tu0_1, tu0_0, td3_4, td3_3, td3_2, td3_1, td3_0, td2_4, td2_3, td2_2,
          td2_1, td2_0, td1_4, td1_3, td1_2, td1_1, td1_0, td0_4, td0_3, td0_2, td0_1, td0_0, sel2, sel1,
          sel0, swap;
    output level;
    electrical tu3_4, tu3_3, tu3_2, tu3_1, tu3_0, tu2_4, tu2_3, tu2_2, tu2_1, tu2_0, tu1_4, tu1_3, tu1_2,
               tu1_1, tu1_0, tu0_4, tu0_3, tu0_2, tu0_1, tu0_0, td3_4, td3_3, td3_2, td3_1, td3_0, td2_4,
               td2_3, td2_2, td2_1, td2_0, td1_4, td1_3, td1_2, td1_1, td1_0, td0_4, td0_3, td0_2, td0_1,
               td0_0, sel2, sel1, sel0, swap, level;

    // output degrees a 5-bit code, signed: negative when a higher code makes the edge earlier
    parameter real rise_step = -1;
    parameter real fall_step = -1;

    // untrimmed edge errors in output degrees
    parameter real rise_error0 = 0;
    parameter real rise_error1 = 0;
    parameter real rise_error2 = 0;
    parameter real rise_error3 = 0;
    parameter real fall_error0 = 0;
    parameter real fall_error1 = 0;
    parameter real fall_error2 = 0;
    parameter real fall_error3 = 0;

    // detector error at each selection in output degrees, the comparator's offset in degrees of duty (half as
    // many degrees of spacing) and the time constant of the detector's filters
    parameter real residual0 = 0;
    parameter real residual1 = 0;
    parameter real residual2 = 0;
    parameter real residual3 = 0;
    parameter real residual4 = 0;
    parameter real residual5 = 0;
    parameter real residual6 = 0;
    parameter real residual7 = 0;
    parameter real comparator_offset = 0;
    parameter real filter_tau = 0 from [0:inf);

    analog function real code;
        input b4, b3, b2, b1, b0;
        real b4, b3, b2, b1, b0;
        code = 16 * (b4 > 0.5) + 8 * (b3 > 0.5) + 4 * (b2 > 0.5) + 2 * (b1 > 0.5) + (b0 > 0.5);
    endfunction

    electrical filtered;

    real r0, r1, r2, r3, f0, f1, f2, f3, s, error;

    analog begin
        r0 = 0 + rise_error0 + rise_step * (code(V(tu0_4), V(tu0_3), V(tu0_2), V(tu0_1), V(tu0_0)) - 16);
        r1 = 90 + rise_error1 + rise_step * (code(V(tu1_4), V(tu1_3), V(tu1_2), V(tu1_1), V(tu1_0)) - 16);
        r2 = 180 + rise_error2 + rise_step * (code(V(tu2_4), V(tu2_3), V(tu2_2), V(tu2_1), V(tu2_0)) - 16);
        r3 = 270 + rise_error3 + rise_step * (code(V(tu3_4), V(tu3_3), V(tu3_2), V(tu3_1), V(tu3_0)) - 16);
        f0 = 180 + fall_error0 + fall_step * (code(V(td0_4), V(td0_3), V(td0_2), V(td0_1), V(td0_0)) - 16);
        f1 = 270 + fall_error1 + fall_step * (code(V(td1_4), V(td1_3), V(td1_2), V(td1_1), V(td1_0)) - 16);
        f2 = 360 + fall_error2 + fall_step * (code(V(td2_4), V(td2_3), V(td2_2), V(td2_1), V(td2_0)) - 16);
        f3 = 450 + fall_error3 + fall_step * (code(V(td3_4), V(td3_3), V(td3_2), V(td3_1), V(td3_0)) - 16);
        s = 4 * (V(sel2) > 0.5) + 2 * (V(sel1) > 0.5) + (V(sel0) > 0.5);

        // duty of each phase, then the spacing to the next phase as the mean of its two edges
        case (s)
            0: error = f0 - r0 - 180 + residual0;
            1: error = f1 - r1 - 180 + residual1;
            2: error = f2 - r2 - 180 + residual2;
            3: error = f3 - r3 - 180 + residual3;
            4: error = (r1 + f1 - r0 - f0) / 2 - 90 + residual4;
            5: error = (r2 + f2 - r1 - f1) / 2 - 90 + residual5;
            6: error = (r3 + f3 - r2 - f2) / 2 - 90 + residual6;
            default: error = (r0 + f0 + 720 - r3 - f3) / 2 - 90 + residual7;
        endcase

        // the filters sit before the swap, which turns the signal round but not the comparator's own offset
        I(filtered) <+ ddt(filter_tau * V(filtered));
        I(filtered) <+ V(filtered) - error;
        if (V(swap) > 0.5)
            V(level) <+ -V(filtered) + comparator_offset * (s < 4 ? 1 : 0.5);
        else
            V(level) <+ V(filtered) + comparator_offset * (s < 4 ? 1 : 0.5);
    end
endmodule
