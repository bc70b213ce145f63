// -----------------------------------------------------------------------------
// minga_agc.va  Behavioural model of the Minga AGC amplifier
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module minga_agc(inp, inn, outp, outn, vref, en, vc, vss);
    inout inp, inn, outp, outn, vref, en, vc, vss;
    electrical inp, inn, outp, outn, vref, en, vc, vss;

    // chain poles, offset loop and bias
    electrical x1, x2, x3, x4, x5, hp, live;
    // detector preamplifier and hold capacitors
    electrical qp, qn, pkp, pkn;
    // integrator capacitor
    electrical vz;

    // ---- Control split, vc2 - vc1 against vc ----------------------------------
    parameter real split_swing  = 0.5    from (0:inf);   // V
    parameter real split_centre = 0.4;                   // V
    parameter real split_width  = 0.2    from (0:inf);   // V
    parameter real split_offset = 0.0;                   // V

    // ---- VGA, gm1 RL / (1 + gm3/gm2) --------------------------------------------
    parameter real vga_gain_max   = 4.0  from (0:inf);
    parameter real vga_balance    = 0.0;                 // V, vc2 - vc1 where gm3 = gm2
    parameter real vga_slope      = 0.036 from (0:inf);  // V, n Ut of the steering pair
    parameter real vga_gain_floor = 0.0  from [0:inf);   // feedthrough at minimum gain

    // ---- Post amplifiers, poles, offset loop and output limit --------------------
    parameter real post_gain      = 29.0  from (0:inf);
    parameter real pole_hz        = 3e9   from (0:inf);  // five equal poles
    parameter real highpass_hz    = 1e3   from (0:inf);  // offset loop corner
    parameter real out_limit      = 0.3   from (0:inf);  // V, half the swing ceiling
    parameter real out_cm         = 1.2;                 // V

    // ---- Bias start-up ---------------------------------------------------------
    parameter real live_s         = 100e-9 from (0:inf); // s, lag from en
    parameter real bias_level     = 0.4   from (0:1);    // lag level where the chain's bias is live

    // ---- Detector preamplifier and replica -------------------------------------
    parameter real pre_cm         = 1.07;                // V, qp at zero input
    parameter real pre_swing      = 0.25  from (0:inf);  // V, qp above pre_cm at full steer
    parameter real pre_linear     = 0.1   from (0:inf);  // V, input scale of the steer
    parameter real pre_hz         = 1e9   from (0:inf);  // Hz
    parameter real follower_drop  = 0.69;                // V, qp - pkp at the bleed current
    parameter real follower_slope = 0.05  from (0:inf);  // V, n Ut of the follower
    parameter real bleed_slew     = 2.5e6 from (0:inf);  // V/s, bleed on the hold capacitor
    parameter real replica_drop   = 0.75;                // V, rp - vrp

    // ---- Integrator --------------------------------------------------------------
    parameter real int_gm         = 5e-5  from (0:inf);  // S
    parameter real int_linear     = 0.05  from (0:inf);  // V
    parameter real int_offset     = 0.0;                 // V, vpk - vrp at zero current
    parameter real sink_boost     = 4e-5  from [0:inf);  // A, overload boost
    parameter real sink_knee      = 0.05;                // V
    parameter real source_boost   = 1e-5  from [0:inf);  // A, recovery boost
    parameter real source_knee    = 0.1;                 // V
    parameter real sink_width     = 0.05  from (0:inf);  // V
    parameter real source_width   = 0.05  from (0:inf);  // V
    parameter real int_cap        = 11e-12 from (0:inf); // F
    parameter real zero_res       = 1.65e3 from [0:inf); // ohm
    parameter real clamp_lo       = 0.15;                // V, vz bottom
    parameter real clamp_hi       = 0.55;                // V, vz top, and its reset level

    localparam real hold_norm  = 1e-12;  // F, scale of the normalised states
    localparam real clamp_g    = 1e-3;   // S
    localparam real clamp_v    = 0.005;  // V, softness of the clamps
    localparam real reset_s    = 1e-9;

    real tau_pole, tau_hp, tau_pre;
    real enabled, reset, gain_on;
    real vdiff, vga_gain, chain_gain, y, vout;
    real steer_p, steer_n, steer_r, vpk, vrp, error;
    real attack_p, attack_n, bleed_p, bleed_n;
    real i_int, i_up, i_down, i_clamp;

    analog begin
        tau_pole = 1.0 / (`M_TWO_PI * pole_hz);
        tau_hp   = 1.0 / (`M_TWO_PI * highpass_hz);
        tau_pre  = 1.0 / (`M_TWO_PI * pre_hz);

        // ---- Enable and bias -----------------------------------------------------
        // The chain's bias comes up first. The detector and integrator stay in
        // reset until the lag from en reaches half.
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - 0.9) / 0.05));
        I(live) <+ V(live) - enabled + live_s * ddt(V(live));
        gain_on = 0.5 * (1.0 + tanh((V(live) - bias_level) / 0.02));
        reset   = 0.5 * (1.0 - tanh((V(live) - 0.5) / 0.02));

        // ---- Control split and VGA gain ----------------------------------------
        vdiff    = split_offset + split_swing * tanh((split_centre - V(vc, vss)) / split_width);
        vga_gain = vga_gain_max / (1.0 + limexp((vdiff - vga_balance) / vga_slope)) + vga_gain_floor;
        chain_gain = gain_on * vga_gain * post_gain;

        // ---- Soft limit of the output buffer ----------------------------------------
        // The limit comes ahead of the offset loop and the poles, so that no
        // state of the model swings further than the chain itself can.
        y = out_limit * tanh(chain_gain * V(inp, inn) / out_limit);

        // ---- Offset loop, a high-pass about the chain ---------------------------------
        I(hp) <+ V(hp) - y + tau_hp * ddt(V(hp));

        // ---- Chain poles --------------------------------------------------------
        I(x1) <+ V(x1) - (y - V(hp)) + tau_pole * ddt(V(x1));
        I(x2) <+ V(x2) - V(x1) + tau_pole * ddt(V(x2));
        I(x3) <+ V(x3) - V(x2) + tau_pole * ddt(V(x3));
        I(x4) <+ V(x4) - V(x3) + tau_pole * ddt(V(x4));
        I(x5) <+ V(x5) - V(x4) + tau_pole * ddt(V(x5));
        vout = V(x5);
        V(outp, vss) <+ out_cm + 0.5 * vout;
        V(outn, vss) <+ out_cm - 0.5 * vout;

        // ---- Detector preamplifier ------------------------------------------------
        steer_p = pre_cm + pre_swing * tanh(vout / pre_linear);
        steer_n = pre_cm - pre_swing * tanh(vout / pre_linear);
        I(qp) <+ V(qp) - steer_p + tau_pre * ddt(V(qp));
        I(qn) <+ V(qn) - steer_n + tau_pre * ddt(V(qn));

        // ---- Peak followers, bleed and reset ---------------------------------------
        // Each follower carries the bleed current at follower_drop and grows
        // exponentially above it. The bleed fades out near vss.
        attack_p = (1.0 - reset) * limexp((V(qp) - V(pkp) - follower_drop) / follower_slope);
        attack_n = (1.0 - reset) * limexp((V(qn) - V(pkn) - follower_drop) / follower_slope);
        bleed_p  = 1.0 - exp(-max(V(pkp), 0.0) / 0.02);
        bleed_n  = 1.0 - exp(-max(V(pkn), 0.0) / 0.02);
        I(pkp) <+ hold_norm * (ddt(V(pkp)) - bleed_slew * (attack_p - bleed_p) + reset * V(pkp) / reset_s);
        I(pkn) <+ hold_norm * (ddt(V(pkn)) - bleed_slew * (attack_n - bleed_n) + reset * V(pkn) / reset_s);
        vpk = 0.5 * (V(pkp) + V(pkn));

        // ---- Replica at vref --------------------------------------------------------
        steer_r = pre_cm + pre_swing * tanh(0.5 * V(vref, vss) / pre_linear);
        vrp     = steer_r - replica_drop;
        error   = vpk - vrp;

        // ---- Integrator with its zero, boosts and clamps --------------------------
        // i_int charges vz, so vc rises while vpk lies below vrp.
        i_int = -int_gm * int_linear * tanh((error - int_offset) / int_linear)
                - sink_boost * pow(tanh(max(error - sink_knee, 0.0) / sink_width), 2)
                + source_boost * pow(tanh(max(-error - source_knee, 0.0) / source_width), 2);
        i_int = (1.0 - reset) * i_int;

        // The top limit stops the charging current before the zero resistor,
        // so vc rests at clamp_hi. The bottom clamp holds vz alone.
        i_up    = 0.5 * (i_int + sqrt(i_int * i_int + 1e-18));
        i_down  = i_int - i_up;
        i_int   = i_up * 0.5 * (1.0 - tanh((V(vz) - clamp_hi) / clamp_v)) + i_down;
        i_clamp = clamp_g * clamp_v * ln(1.0 + limexp((clamp_lo - V(vz)) / clamp_v));
        I(vz) <+ int_cap * ddt(V(vz)) - i_int - i_clamp
                 + reset * int_cap * (V(vz) - clamp_hi) / reset_s;
        V(vc, vss) <+ V(vz) + zero_res * i_int;
    end
endmodule
