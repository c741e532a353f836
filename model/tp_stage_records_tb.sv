// ============================================================================
// tp_stage_records_tb.sv  model stage over its residue transfer and noise
// ============================================================================

module tp_stage_records_tb;

    timeunit 1ns;
    timeprecision 1fs;

    localparam real Vref       = 0.8;
    localparam real Gap        = 1.0;   // ns, non-overlap of the phases
    localparam real ResidueMax = 0.8;   // V, redundancy range of the next stage

    logic p1 = 1'b0, p2 = 1'b0, bias_pd = 1'b1, lowp = 1'b0;
    real  vin = 0.0, vref = Vref, k = 0.0, vout;

    tp_stage dut (
        .p1     (p1),
        .p2     (p2),
        .bias_pd(bias_pd),
        .lowp   (lowp),
        .vin    (vin),
        .vref   (vref),
        .k      (k),
        .vout   (vout)
    );

    real per;

    // ---- One conversion: phase 1 on clk high, phase 2 on clk low ------------
    task automatic convert(input real vin_next, input int k_next, output real error);
        vin = vin_next;
        k   = k_next;
        #(Gap / 2.0);
        p1 = 1'b1;
        #(per / 2.0 - Gap);
        p1 = 1'b0;
        #(Gap);
        p2 = 1'b1;
        #(per / 2.0 - Gap);
        error = vout - (4.0 * vin_next - k_next * Vref);
        p2 = 1'b0;
        #(Gap / 2.0);
    endtask

    function automatic int decision(input real v);
        int d = int'(5.0 * v);
        if (d > 4) d = 4;
        if (d < -4) d = -4;
        return d;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    initial begin
        string test, mode;
        int    low, m, step_uv, conversions, vin_seed;

        test        = "transfer";
        low         = 0;
        step_uv     = 1000;
        conversions = 4096;
        vin_seed    = 7;
        void'($value$plusargs("test=%s", test));
        void'($value$plusargs("low=%d", low));
        void'($value$plusargs("step_uv=%d", step_uv));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("vin_seed=%d", vin_seed));
        lowp = (low != 0);
        m    = lowp ? 1 : 0;
        per  = lowp ? 200.0 : 50.0;
        mode = lowp ? "low" : "full";
        if (step_uv < 1) $fatal(1, "records: step_uv must be positive");

        // ---- Parameters the model took --------------------------------------
        #1.0;
        $display("mode = %s", mode);
        $display("period_ns = %.1f", per);
        $display("a0_db = %.9e", dut.a0_db[m]);
        $display("fb = %.9e", dut.fb[m]);
        $display("fu_hz = %.9e", dut.fu_hz[m]);
        $display("pm_deg = %.9e", dut.pm_deg[m]);
        $display("sr_up = %.9e", dut.sr_up[m]);
        $display("sr_dn = %.9e", dut.sr_dn[m]);
        $display("vn_rms = %.9e", dut.vn_rms[m]);
        $display("t_wake = %.9e", dut.t_wake[m]);
        $display("tau_wake = %.9e", dut.tau_wake[m]);

        // ---- Wake-up, then one period idle ----------------------------------
        #9.0;
        bias_pd = 1'b0;
        #((dut.t_wake[m] + 30.0 * dut.tau_wake[m]) * 1e9 + per);

        if (test == "transfer") begin
            real worst [-4:4];
            real worst_vin [-4:4];
            int  points [-4:4];
            real error, v, residue, worst_all;
            int  k0, d;

            for (d = -4; d <= 4; d++) begin
                worst[d]     = 0.0;
                worst_vin[d] = 0.0;
                points[d]    = 0;
            end

            // ---- Sweep with the ideal decision and its neighbours -----------
            for (int uv = -800000; uv <= 800000; uv += step_uv) begin
                v  = uv * 1e-6;
                k0 = decision(v);
                for (d = k0 - 1; d <= k0 + 1; d++) begin
                    residue = 4.0 * v - d * Vref;
                    if (d < -4 || d > 4 || magnitude(residue) > ResidueMax + 1e-9) continue;
                    convert(v, d, error);
                    points[d]++;
                    if (magnitude(error) > worst[d]) begin
                        worst[d]     = magnitude(error);
                        worst_vin[d] = v;
                    end
                end
            end

            // ---- Report -----------------------------------------------------
            worst_all = 0.0;
            for (d = -4; d <= 4; d++) begin
                $display("row k=%0d points=%0d worst_mv=%.6f vin=%.4f",
                         d, points[d], worst[d] * 1e3, worst_vin[d]);
                if (worst[d] > worst_all) worst_all = worst[d];
            end
            $display("worst_mv = %.6f", worst_all * 1e3);
        end else if (test == "noise") begin
            real error, v, sum, sum_sq, worst, rms;
            int  seed;

            seed   = vin_seed;
            sum    = 0.0;
            sum_sq = 0.0;
            worst  = 0.0;

            // ---- Random inputs, ideal decisions -----------------------------
            for (int i = 0; i < conversions; i++) begin
                v = $dist_uniform(seed, -800000, 800000) * 1e-6;
                convert(v, decision(v), error);
                sum    += error;
                sum_sq += error * error;
                if (magnitude(error) > worst) worst = magnitude(error);
            end

            // ---- Report -----------------------------------------------------
            rms = $sqrt(sum_sq / conversions);
            $display("conversions = %0d", conversions);
            $display("mean_mv = %.6f", sum / conversions * 1e3);
            $display("rms_mv = %.6f", rms * 1e3);
            $display("worst_mv = %.6f", worst * 1e3);
            $display("rms_over_vn = %.6f", dut.vn_rms[m] > 0.0 ? rms / dut.vn_rms[m] : 0.0);
        end else begin
            $fatal(1, "records: unknown test %s", test);
        end
        $finish;
    end

endmodule
