// ============================================================================
// tp_stage.sv  real-number model of the x4 residue stage
// ============================================================================
//
// The closed loop is a two-pole loop gain T(s) = T0 / ((1 + s/p1)(1 + s/p2))
// around the ideal residue vt = 4 vin - k vref. With y the output of the
// Miller integrator and v the differential output,
//
//   dy/dt = a (wu (vt - v) - p1 y),  limited to +sr_up and -sr_dn
//   dv/dt = a p2 (y - v)
//
// where T0 = A0 F, p1 = wu / T0, and a is the bias after a wake-up:
// 0 until t_wake after bias_pd falls, then 1 - exp(-(t - t_rel - t_wake) / tau_wake).
// So v settles to vt T0 / (1 + T0), the static gain error, slewing first
// where the step is large. wu and p2 are the two-pole loop with the measured
// crossover fu and phase margin pm: p2 = wc tan(pm), wu = wc sqrt(1 + (wc/p2)^2),
// with pm taken as at most 89 deg (a phase margin of 90 deg or more, which the
// Miller zero gives, leaves a one-pole loop).
// Each phase 2 adds one output noise sample of rms vn to vt.
//
// Phase 1 samples vin and shorts the amplifier (v = y = 0); with neither phase
// the state holds. Defaults are the tt figures of the model bench (extracted
// core); the bench sets every parameter by plusarg, for example +full_sr_up=...

module tp_stage (
    input  logic p1,
    input  logic p2,
    input  logic bias_pd,
    input  logic lowp,
    input  real  vin,
    input  real  vref,
    input  real  k,
    output real  vout
);

    timeunit 1ns;
    timeprecision 1fs;

    localparam real Gain   = 4.0;     // 4 Cu / Cf
    localparam real Pi     = 3.141592653589793;
    localparam real StepNs = 0.005;   // integration step, a fraction of 1/p2
    localparam real Quiet  = 1e-6;    // V, a thousandth of the settling band

    // ---- Parameters, [0] full mode, [1] low-power mode -------------------------
    // Defaults: the model bench at tt on the extracted core, commit 8c2cfbe
    // (signoff sim signoff/towpath.toml model --corner tt)
    real a0_db    [2] = '{87.71, 84.18};      // dB    open-loop DC gain, loop .ac of the core block
    real fb       [2] = '{0.1627, 0.1645};    //       feedback factor, same .ac
    real fu_hz    [2] = '{89.84e6, 29.35e6};  // Hz    loop crossover, same .ac
    real pm_deg   [2] = '{90.03, 75.36};      // deg   loop phase margin, same .ac
    real sr_up    [2] = '{302.7e6, 72.66e6};  // V/s   differential slew, rising 1.6 V step, core transient
    real sr_dn    [2] = '{308.5e6, 74.39e6};  // V/s   differential slew, falling 1.6 V step, same run
    real vn_rms   [2] = '{403.9e-6, 380.7e-6};// V     output noise of one conversion, core .noise
    real t_wake   [2] = '{60.5e-9, 92.0e-9};  // s     supply current's delay after bias_pd falls, wake transient
    real tau_wake [2] = '{58.8e-9, 167.8e-9}; // s     its time constant after that delay, same run
    int  seed         = 1;                    //       noise generator

    // ---- State ---------------------------------------------------------------
    real v        = 0.0;
    real y        = 0.0;
    real vin_held = 0.0;
    real noise    = 0.0;
    real t_rel    = 0.0;
    bit  settled  = 1'b1;

    assign vout = v;

    function automatic real plusarg(input string name, input real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) return given;
        return value;
    endfunction

    initial begin
        string prefix;
        for (int m = 0; m < 2; m++) begin
            prefix      = m ? "low_" : "full_";
            a0_db[m]    = plusarg({prefix, "a0_db"}, a0_db[m]);
            fb[m]       = plusarg({prefix, "fb"}, fb[m]);
            fu_hz[m]    = plusarg({prefix, "fu_hz"}, fu_hz[m]);
            pm_deg[m]   = plusarg({prefix, "pm_deg"}, pm_deg[m]);
            sr_up[m]    = plusarg({prefix, "sr_up"}, sr_up[m]);
            sr_dn[m]    = plusarg({prefix, "sr_dn"}, sr_dn[m]);
            vn_rms[m]   = plusarg({prefix, "vn_rms"}, vn_rms[m]);
            t_wake[m]   = plusarg({prefix, "t_wake"}, t_wake[m]);
            tau_wake[m] = plusarg({prefix, "tau_wake"}, tau_wake[m]);
        end
        void'($value$plusargs("seed=%d", seed));
    end

    // ---- Loop of one mode, per ns ------------------------------------------------
    function automatic real loop_t0(input int m);
        return 10.0 ** (a0_db[m] / 20.0) * fb[m];
    endfunction

    function automatic real loop_p2(input int m);
        real wc  = 2.0 * Pi * fu_hz[m] * 1e-9;
        real pm  = (pm_deg[m] < 89.0 ? pm_deg[m] : 89.0) * Pi / 180.0;
        return wc * $tan(pm);
    endfunction

    function automatic real loop_wu(input int m);
        real wc = 2.0 * Pi * fu_hz[m] * 1e-9;
        real r  = wc / loop_p2(m);
        return wc * $sqrt(1.0 + r * r);
    endfunction

    function automatic real bias_share(input int m);
        real t = $realtime - t_rel - t_wake[m] * 1e9;
        if (bias_pd) return 0.0;
        if (t <= 0.0) return 0.0;
        return 1.0 - $exp(-t / (tau_wake[m] * 1e9));
    endfunction

    function automatic real ideal();
        return Gain * vin_held - k * vref + noise;
    endfunction

    function automatic real target(input int m);
        real t0 = loop_t0(m);
        return ideal() * t0 / (1.0 + t0);
    endfunction

    // ---- Phase 1, power-down and noise -------------------------------------------
    always @(p1, vin, bias_pd) begin
        if (p1) vin_held = vin;
        if (p1 || bias_pd) begin
            v = 0.0;
            y = 0.0;
        end
    end

    always @(negedge bias_pd) t_rel = $realtime;

    always @(posedge p2)
        noise = vn_rms[lowp ? 1 : 0] * $dist_normal(seed, 0, 1000000) / 1e6;

    always @(p1, p2, bias_pd, lowp, k, vref, vin) settled = 1'b0;

    // ---- Amplify phase: the loop equations, integrated in fixed steps ----------------
    initial forever begin
        if (p2 && !p1 && !bias_pd && !settled) begin
            int  m;
            real a, wu, p2r, slope, limit_up, limit_dn;
            #(StepNs);
            m        = lowp ? 1 : 0;
            a        = bias_share(m);
            wu       = loop_wu(m);
            p2r      = loop_p2(m);
            slope    = a * (wu * (ideal() - v) - wu / loop_t0(m) * y);
            limit_up = a * sr_up[m] * 1e-9;
            limit_dn = a * sr_dn[m] * 1e-9;
            if (slope > limit_up) slope = limit_up;
            if (slope < -limit_dn) slope = -limit_dn;
            y = y + slope * StepNs;
            v = v + (y - v) * (1.0 - $exp(-a * p2r * StepNs));
            if ($abs(v - target(m)) < Quiet && $abs(y - v) < Quiet)
                settled = 1'b1;
        end else begin
            @(p1, p2, bias_pd, lowp, k, vref, vin, settled);
        end
    end

endmodule
