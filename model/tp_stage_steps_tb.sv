// ============================================================================
// tp_stage_steps_tb.sv  model stage through settle_full's 1.6 V steps
// ============================================================================
//
// One phase 1 at zero input, then phase 2 held with k = +1 (-0.8 V), k = -1
// from te1 (+0.8 V) and k = +1 again from te2: the two output steps of
// benches/settle_body.inc. The model has no reference or vcm switches, so
// that bench's other two steps would settle exactly as these. The
// differential output is written every 5 ps from just before te1 as
// "time value" lines (s, V), for ngspice's settling measure.

module tp_stage_steps_tb;

    timeunit 1ns;
    timeprecision 1fs;

    localparam real SampleNs = 0.005;

    logic p1 = 1'b0, p2 = 1'b0, bias_pd = 1'b1, lowp = 1'b0;
    real  vin = 0.0, vref = 0.8, k = 1.0, vout;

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

    initial begin
        int    file, low;
        string path;
        real   per, tfin, t2, te1, te2, tend;

        low  = 0;
        path = "model_steps.txt";
        void'($value$plusargs("low=%d", low));
        void'($value$plusargs("out=%s", path));
        lowp = (low != 0);
        per  = lowp ? 200.0 : 50.0;
        tfin = lowp ? 400.0 : 100.0;

        // ---- wake, then one phase 1 -------------------------------------------
        #10.0;
        bias_pd = 1'b0;
        #2000.0;
        p1 = 1'b1;
        #(per / 2.0);
        p1 = 1'b0;
        #1.0;
        p2 = 1'b1;
        t2  = $realtime;
        te1 = t2 + tfin;
        te2 = te1 + tfin + 10.0;
        tend = te2 + tfin + 5.0;

        // ---- steps and record -----------------------------------------------------
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_steps: cannot write %s", path);
        #(te1 - 2.0 - $realtime);
        fork
            begin
                #(te1 - $realtime);
                k = -1.0;
                #(te2 - $realtime);
                k = 1.0;
            end
            while ($realtime < tend) begin
                $fdisplay(file, "%.6e %.9e", $realtime * 1e-9, vout);
                #(SampleNs);
            end
        join
        $fclose(file);
        $display("te1 = %.6e", te1 * 1e-9);
        $display("te2 = %.6e", te2 * 1e-9);
        $display("tfin = %.6e", tfin * 1e-9);
        $finish;
    end

endmodule
