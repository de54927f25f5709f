// frivga behavioural model: two-stage OTA, switched ladder, common-mode loop, wake-up

`include "disciplines.vams"
`include "constants.vams"

module frivga(vdd, vss, inp, inn, outp, outn, vocm,
              tap0, tap1, tap2, tap3, tap4, tap5, tap6,
              tap0_n, tap1_n, tap2_n, tap3_n, tap4_n, tap5_n, tap6_n,
              cc_high, cc_low, power_down);

inout vdd, vss, inp, inn, outp, outn, vocm;
inout tap0, tap1, tap2, tap3, tap4, tap5, tap6;
inout tap0_n, tap1_n, tap2_n, tap3_n, tap4_n, tap5_n, tap6_n;
inout cc_high, cc_low, power_down;
electrical vdd, vss, inp, inn, outp, outn, vocm;
electrical tap0, tap1, tap2, tap3, tap4, tap5, tap6;
electrical tap0_n, tap1_n, tap2_n, tap3_n, tap4_n, tap5_n, tap6_n;
electrical cc_high, cc_low, power_down;

// summing nodes, OTA states, common mode, wake-up
electrical sum_p, sum_n, miller_p, miller_n, loss_p, loss_n, loss_current_p, loss_current_n, first, pair, pair_rate, cm, wake;

// OTA, range H (Cc_H) and range L (Cc_L); frequencies in Hz, a negative zero lies in the right half plane.
// The extracted core's two non-dominant poles form a pair with q2 near 0.7 at about 300 MHz, just above
// the crossover of H0 and L0, so they are kept as one pair (natural frequency p2, quality factor q2).
(*type="instance"*) parameter real a0_h = 220 from (0:inf);
(*type="instance"*) parameter real p1_h = 2.8e6 from (0:inf);
(*type="instance"*) parameter real p2_h = 290e6 from (0:inf);
(*type="instance"*) parameter real q2_h = 0.7 from (0:inf);
(*type="instance"*) parameter real z_h = 160e6 exclude 0;
(*type="instance"*) parameter real a0_l = 220 from (0:inf);
(*type="instance"*) parameter real p1_l = 1.2e6 from (0:inf);
(*type="instance"*) parameter real p2_l = 380e6 from (0:inf);
(*type="instance"*) parameter real q2_l = 0.7 from (0:inf);
(*type="instance"*) parameter real z_l = 130e6 exclude 0;

// summing node for each range: lead capacitor, capacitance to vss (ladder and pair gate), and the
// pair's Miller share through the first stage, a capacitor in series with a resistor. Part of the
// gate capacitance (c_loss) sits behind a series RL, because the pair's input conductance rises
// steeply above 100 MHz to some 300 uS at 500 MHz and loads the summing node at H0 and L0.
(*type="instance"*) parameter real cf_h = 50e-15 from [0:inf);
(*type="instance"*) parameter real cf_l = 140e-15 from [0:inf);
(*type="instance"*) parameter real csum_h = 370e-15 from [0:inf);
(*type="instance"*) parameter real csum_l = 350e-15 from [0:inf);
(*type="instance"*) parameter real c_miller_h = 0.75e-12 from [0:inf);
(*type="instance"*) parameter real c_miller_l = 0.85e-12 from [0:inf);
(*type="instance"*) parameter real r_miller_h = 75e3 from (0:inf);
(*type="instance"*) parameter real r_miller_l = 150e3 from (0:inf);
(*type="instance"*) parameter real c_loss_h = 85e-15 from [0:inf);
(*type="instance"*) parameter real c_loss_l = 55e-15 from [0:inf);
(*type="instance"*) parameter real r_loss_h = 3.3e3 from (0:inf);
(*type="instance"*) parameter real r_loss_l = 2.9e3 from (0:inf);
(*type="instance"*) parameter real l_loss_h = 1.2e-6 from [0:inf);
(*type="instance"*) parameter real l_loss_l = 1.1e-6 from [0:inf);

// ladder: input fraction a, feedback fraction b and Thevenin resistance at the summing node, tap k
(*type="instance"*) parameter real r_ladder = 15e3 from (0:inf);
(*type="instance"*) parameter real a_0 = 0.504 from (0:inf);
(*type="instance"*) parameter real b_0 = 0.496 from (0:inf);
(*type="instance"*) parameter real rth_0 = 3750 from (0:inf);
(*type="instance"*) parameter real a_1 = 0.585 from (0:inf);
(*type="instance"*) parameter real b_1 = 0.415 from (0:inf);
(*type="instance"*) parameter real rth_1 = 3640 from (0:inf);
(*type="instance"*) parameter real a_2 = 0.666 from (0:inf);
(*type="instance"*) parameter real b_2 = 0.334 from (0:inf);
(*type="instance"*) parameter real rth_2 = 3340 from (0:inf);
(*type="instance"*) parameter real a_3 = 0.738 from (0:inf);
(*type="instance"*) parameter real b_3 = 0.262 from (0:inf);
(*type="instance"*) parameter real rth_3 = 2900 from (0:inf);
(*type="instance"*) parameter real a_4 = 0.799 from (0:inf);
(*type="instance"*) parameter real b_4 = 0.201 from (0:inf);
(*type="instance"*) parameter real rth_4 = 2410 from (0:inf);
(*type="instance"*) parameter real a_5 = 0.849 from (0:inf);
(*type="instance"*) parameter real b_5 = 0.151 from (0:inf);
(*type="instance"*) parameter real rth_5 = 1920 from (0:inf);
(*type="instance"*) parameter real a_6 = 0.888 from (0:inf);
(*type="instance"*) parameter real b_6 = 0.112 from (0:inf);
(*type="instance"*) parameter real rth_6 = 1490 from (0:inf);

// outputs, common-mode loop and wake-up
(*type="instance"*) parameter real r_out = 10 from (0:inf);
(*type="instance"*) parameter real headroom_high = 0.3 from (0:inf);
(*type="instance"*) parameter real headroom_low = 0.02 from (0:inf);
(*type="instance"*) parameter real knee = 0.24 from [0:inf);
(*type="instance"*) parameter real k3_first = 0 from (-inf:inf);
(*type="instance"*) parameter real tau_cm = 2e-9 from (0:inf);
(*type="instance"*) parameter real tau_wake = 10e-9 from (0:inf);

// width of the logic threshold
(*type="instance"*) parameter real v_logic = 0.03 from (0:inf);

real mid, on0, on1, on2, on3, on4, on5, on6, on_sum, high, low, range;
real a, b, rth, cf, csum, c_miller, g_miller, c_loss, r_loss, l_loss, gain, w1, w2, q2, wz, drive;
real vd, vx, w, up, down, s, target_p, target_n;

// smooth switch weight of a logic line
analog function real weight;
    input x, width;
    real x, width;
    weight = 0.5 * (1 + tanh(x / (2 * width)));
endfunction

// soft limit toward the rails, unit slope at zero; knee takes off the third-order term of a
// plain tanh (all of it at 1/3), so the curve stays straight longer and bends harder near the rail
analog function real limit;
    input x, up, down, knee;
    real x, up, down, knee, y;
    begin
        if (x > 0) begin
            y = x / up;
            limit = up * tanh(y + knee * y * y * y);
        end else begin
            y = x / down;
            limit = down * tanh(y + knee * y * y * y);
        end
    end
endfunction

// differential swing of both sides
analog function real swing;
    input x, up, down, knee;
    real x, up, down, knee;
    swing = limit(0.5 * x, up, down, knee) - limit(-0.5 * x, up, down, knee);
endfunction

analog begin
    mid = 0.5 * (V(vdd) + V(vss));

    // tap and range selection
    on0 = weight(V(tap0, tap0_n), v_logic);
    on1 = weight(V(tap1, tap1_n), v_logic);
    on2 = weight(V(tap2, tap2_n), v_logic);
    on3 = weight(V(tap3, tap3_n), v_logic);
    on4 = weight(V(tap4, tap4_n), v_logic);
    on5 = weight(V(tap5, tap5_n), v_logic);
    on6 = weight(V(tap6, tap6_n), v_logic);
    // with every tap off the summing node keeps tap 0's resistance and no drive
    on_sum = on0 + on1 + on2 + on3 + on4 + on5 + on6 + 1e-9;
    a = (on0*a_0 + on1*a_1 + on2*a_2 + on3*a_3 + on4*a_4 + on5*a_5 + on6*a_6) / on_sum;
    b = (on0*b_0 + on1*b_1 + on2*b_2 + on3*b_3 + on4*b_4 + on5*b_5 + on6*b_6) / on_sum;
    rth = (on0*rth_0 + on1*rth_1 + on2*rth_2 + on3*rth_3 + on4*rth_4 + on5*rth_5 + on6*rth_6 + 1e-9*rth_0) / on_sum;

    high = weight(V(cc_high) - mid, v_logic);
    low = weight(V(cc_low) - mid, v_logic);
    range = (high + 1e-9) / (high + low + 2e-9);
    gain = range * a0_h + (1 - range) * a0_l;
    w1 = 1 / (range / (`M_TWO_PI * p1_h) + (1 - range) / (`M_TWO_PI * p1_l));
    w2 = 1 / (range / (`M_TWO_PI * p2_h) + (1 - range) / (`M_TWO_PI * p2_l));
    q2 = range * q2_h + (1 - range) * q2_l;
    wz = 1 / (range / (`M_TWO_PI * z_h) + (1 - range) / (`M_TWO_PI * z_l));
    cf = range * cf_h + (1 - range) * cf_l;
    csum = range * csum_h + (1 - range) * csum_l;
    c_miller = range * c_miller_h + (1 - range) * c_miller_l;
    g_miller = range / r_miller_h + (1 - range) / r_miller_l;
    c_loss = range * c_loss_h + (1 - range) * c_loss_l;
    r_loss = range * r_loss_h + (1 - range) * r_loss_l;
    l_loss = range * l_loss_h + (1 - range) * l_loss_l;

    // wake-up state, 0 in power-down and 1 when active
    I(wake) <+ V(wake) - (1 - weight(V(power_down) - mid, v_logic));
    I(wake) <+ ddt(tau_wake * V(wake));
    s = V(wake);

    // ladders: string from each input to the opposite output, summing node as its Thevenin equivalent
    I(inp, outn) <+ V(inp, outn) / r_ladder;
    I(inn, outp) <+ V(inn, outp) / r_ladder;
    I(sum_p, vss) <+ (V(sum_p, vss) - a * V(inp, vss) - b * V(outn, vss)) / rth;
    I(sum_n, vss) <+ (V(sum_n, vss) - a * V(inn, vss) - b * V(outp, vss)) / rth;
    I(sum_p, vss) <+ ddt(csum * V(sum_p, vss));
    I(sum_n, vss) <+ ddt(csum * V(sum_n, vss));
    I(outn, sum_p) <+ ddt(cf * V(outn, sum_p));
    I(outp, sum_n) <+ ddt(cf * V(outp, sum_n));
    I(sum_p, miller_p) <+ ddt(c_miller * V(sum_p, miller_p));
    I(sum_n, miller_n) <+ ddt(c_miller * V(sum_n, miller_n));
    I(miller_p, vss) <+ g_miller * V(miller_p, vss);
    I(miller_n, vss) <+ g_miller * V(miller_n, vss);
    I(sum_p, loss_p) <+ ddt(c_loss * V(sum_p, loss_p));
    I(sum_n, loss_n) <+ ddt(c_loss * V(sum_n, loss_n));
    // series RL of the gate branch; loss_current holds its current times r_loss
    I(loss_p, vss) <+ V(loss_current_p) / r_loss;
    I(loss_n, vss) <+ V(loss_current_n) / r_loss;
    I(loss_current_p) <+ V(loss_current_p) - V(loss_p, vss);
    I(loss_current_n) <+ V(loss_current_n) - V(loss_n, vss);
    I(loss_current_p) <+ ddt(l_loss / r_loss * V(loss_current_p));
    I(loss_current_n) <+ ddt(l_loss / r_loss * V(loss_current_n));

    // swing toward each rail from the common mode
    up = max(V(vdd, vss) - headroom_high - V(cm), 1e-3);
    down = max(V(cm) - headroom_low, 1e-3);

    // first stage, third-order term bounded at large inputs: vd (1 - w / (1 + w^2)), w = k3 vd^2
    vd = V(sum_p, sum_n);
    w = k3_first * vd * vd;
    vx = vd * (1 - w / (1 + w * w));

    // OTA, differential: gain / (1 + s/w1) * (1 + s/wz) / (1 + s/(q2 w2) + (s/w2)^2)
    // the limited swing is what the Miller integrator charges, so the second stage's curvature is
    // held back by the local loop above p1 as in the core, while the static curve stays the limit
    I(first) <+ V(first) - s * gain * vx;
    I(first) <+ ddt(swing(V(first), up, down, knee)) / w1;
    I(pair_rate) <+ V(pair_rate) - ddt(V(pair)) / w2;
    I(pair) <+ V(pair) + V(pair_rate) / q2 - swing(V(first), up, down, knee);
    I(pair) <+ ddt(V(pair_rate)) / w2;
    drive = V(pair) + w2 / wz * V(pair_rate);

    // output common mode: first-order loop that integrates the outputs' mean against vocm
    I(cm) <+ 0.5 * (V(outp, vss) + V(outn, vss)) - V(vocm, vss);
    I(cm) <+ ddt(tau_cm * V(cm));

    // outputs, held at the common mode in power-down
    target_p = V(cm) + 0.5 * s * drive;
    target_n = V(cm) - 0.5 * s * drive;
    I(outp, vss) <+ (V(outp, vss) - target_p) / r_out;
    I(outn, vss) <+ (V(outn, vss) - target_n) / r_out;
end

endmodule
