// ============================================================================
// tp_seq_tb.sv  self-checking testbench of the sequencer and stage model
// ============================================================================

`timescale 1ns / 1ps

module tp_seq_tb;

    localparam int  N         = 3;
    localparam real HalfFast  = 25.0;    // 20 MHz
    localparam real HalfSlow  = 100.0;   // 5 MHz
    localparam real LowPhase2 = 90.0;    // least phase 2 at low current
    localparam real Settle    = 1.0;     // outputs judged this long after an event
    localparam real WakeMax   = 250.0;   // release to ready at 20 MHz, five periods at any rate
    localparam real Vref      = 0.8;
    localparam real VinSpan   = 0.8;
    localparam real Gain      = 4.0;
    localparam real Settled   = 1e-3;    // V, residue against its ideal

    logic clk  = 1'b0;
    logic pd;
    logic mode = 1'b0;
    logic sw_en, hold1, pre, lowp, bias_pd, ready;
    logic p1, p2;
    real  vin  = 0.0;
    real  vref = Vref;
    real  k    = 0.0;
    real  vout;

    int failures        = 0;
    int unknown_outputs = 0;
    int conversions     = 0;

    // The gate netlist is synthesised with the default N
`ifdef GATES
    tp_seq dut (
`else
    tp_seq #(.N(N)) dut (
`endif
        .clk    (clk),
        .pd     (pd),
        .mode   (mode),
        .sw_en  (sw_en),
        .hold1  (hold1),
        .pre    (pre),
        .lowp   (lowp),
        .bias_pd(bias_pd),
        .ready  (ready)
    );

    // ------------------------------------------------------------------------
    // Phase generator model
    // ------------------------------------------------------------------------
    // Delays stand in for the non-overlap and the decision set-up of tp_clkgen.
    assign #(0.6, 0.1) p1 = sw_en && (clk || hold1);
    assign #(1.0, 0.1) p2 = sw_en && !hold1 && !clk;

    // ------------------------------------------------------------------------
    // Real-number model of the stage
    // ------------------------------------------------------------------------
    tp_stage stage (
        .p1     (p1),
        .p2     (p2),
        .bias_pd(bias_pd),
        .lowp   (lowp),
        .vin    (vin),
        .vref   (vref),
        .k      (k),
        .vout   (vout)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    real half_ns = HalfFast;
    bit  clk_run = 1'b0;

    always begin
        wait (clk_run);
        clk = 1'b1;
        #(half_ns);
        clk = 1'b0;
        #(half_ns);
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL %t: %s (sw_en %b hold1 %b pre %b lowp %b bias_pd %b ready %b)",
                 $realtime, what, sw_en, hold1, pre, lowp, bias_pd, ready);
    endtask

    // ------------------------------------------------------------------------
    // Power-down state
    // ------------------------------------------------------------------------
    bit armed = 1'b0;

    always @(pd, sw_en, hold1, pre, lowp, bias_pd, ready, p1, p2) begin
        #Settle;
        // Reduction XOR because Icarus misreads $isunknown of a concatenation
        if (armed && (^{sw_en, hold1, pre, lowp, bias_pd, ready}) === 1'bx)
            fail("output unknown");
        if (pd === 1'b1) begin
            if (sw_en !== 1'b0) fail("sw_en high with pd high");
            if (ready !== 1'b0) fail("ready high with pd high");
            if (pre !== 1'b0) fail("pre high with pd high");
            if (bias_pd !== 1'b1) fail("bias_pd low with pd high");
        end else if (pd === 1'b0 && bias_pd !== 1'b0) begin
            fail("bias_pd high with pd low");
        end
    end

    // Phases are judged after the model's turn-off delay
    always @(pd, p1, p2) begin
        #0.2;
        if (p1 === 1'b1 && p2 === 1'b1) fail("phases overlap");
        if (pd === 1'b1 && (p1 !== 1'b0 || p2 !== 1'b0)) fail("phase high with pd high");
    end

    // ------------------------------------------------------------------------
    // Count and mode reference
    // ------------------------------------------------------------------------
    // Every rising edge is checked against the number of edges since the count
    // last started: at the first edge after pd falls, or where lowp moves.
    int  rise_index   = 0;
    int  start_index  = 0;
    bit  await_start  = 1'b1;
    bit  mode_valid   = 1'b0;
    bit  mode_sampled = 1'b0;
    real last_rise    = 0.0;
    real last_fall    = 0.0;
    real lowp_changed = -1.0;

    always @(posedge pd) begin
        await_start = 1'b1;
        mode_valid  = 1'b0;
    end

    always @(lowp) lowp_changed = $realtime;

    always @(negedge clk) last_fall = $realtime;

    always @(posedge clk) begin : edge_check
        logic ready_before, lowp_before, sw_en_before;
        bit   mode_before_valid;
        logic mode_before;
        int   step;

        ready_before      = ready;
        lowp_before       = lowp;
        sw_en_before      = sw_en;
        mode_before_valid = mode_valid;
        mode_before       = mode_sampled;
        rise_index++;

        // Conversion ending at this edge
        if (pd === 1'b0 && ready_before === 1'b1) begin
            conversions++;
            if (lowp_changed > last_rise)
                fail("lowp changed inside a conversion taken with ready high");
            if (lowp_before === 1'b1 && $realtime - last_fall < LowPhase2)
                fail("low-current conversion with a short phase 2");
        end
        last_rise = $realtime;

        if (pd === 1'b0) begin
            mode_sampled = mode;
            mode_valid   = 1'b1;
        end

        #Settle;
        if (pd !== 1'b0) disable edge_check;

        if (await_start) begin
            if (sw_en !== 1'b1 || sw_en_before !== 1'b0)
                fail("sw_en did not rise at the first edge after pd");
            if (lowp !== 1'b0) fail("lowp left its reset value at the first edge");
            start_index = rise_index;
            await_start = 1'b0;
        end else begin
            if (mode_before_valid && lowp !== mode_before)
                fail("lowp does not follow mode sampled one edge earlier");
            if (lowp !== lowp_before) begin
                if (ready_before === 1'b1 && ready !== 1'b0)
                    fail("ready still high after lowp changed");
                start_index = rise_index;
            end
        end

        step = rise_index - start_index;
        if (sw_en !== 1'b1) fail("sw_en low while running");
        if (hold1 !== !ready) fail("hold1 is not the complement of ready");
        if (step < N) begin
            if (ready !== 1'b0) fail($sformatf("ready high %0d edges into the count", step));
            if (pre !== (step < N - 1)) fail($sformatf("pre wrong %0d edges into the count", step));
        end else begin
            if (ready !== 1'b1) fail($sformatf("ready low %0d edges after the count started", step));
            if (pre !== 1'b0) fail("pre high after the count");
        end
    end

    // ------------------------------------------------------------------------
    // Input and decisions
    // ------------------------------------------------------------------------
    // A new input is applied in phase 1, after phase 2 of the conversion before
    // has fallen and been judged, with the ideal decision sum for it.
    int vin_seed = 1;

    initial void'($value$plusargs("vin_seed=%d", vin_seed));

    always @(posedge clk) begin : next_input
        int decision;
        #Settle;
        vin      = VinSpan * $dist_uniform(vin_seed, -1000000, 1000000) / 1.0e6;
        decision = int'(Gain * vin / Vref);
        if (decision > 4) decision = 4;
        if (decision < -4) decision = -4;
        k = decision;
    end

    // ------------------------------------------------------------------------
    // Residue at the fall of phase 2
    // ------------------------------------------------------------------------
    bit  p2_taken   = 1'b0;
    int  residues   = 0;
    real residue_mv = 0.0;

    always @(posedge p2) p2_taken = (ready === 1'b1 && pd === 1'b0);

    // A phase 2 cut short by pd is no conversion. NaN fails the comparison.
    always @(negedge p2) begin : residue_check
        real ideal, error;
        if (p2_taken && pd === 1'b0) begin
            ideal = Gain * stage.vin_held - k * vref + stage.noise;
            error = vout - ideal;
            residues++;
            if ($abs(error) * 1e3 > residue_mv) residue_mv = $abs(error) * 1e3;
            if (!($abs(error) <= Settled))
                fail($sformatf("residue unsettled: %0.3f mV off, vin %0.4f V, k %0d, lowp %b",
                               error * 1e3, stage.vin_held, $rtoi(k), lowp));
        end
        p2_taken = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Release to ready
    // ------------------------------------------------------------------------
    // Every release is timed. A new pd or a mode change before ready ends the
    // wake unjudged, because the count restarts, unless it had already run late.
    bit  wake_open  = 1'b0;
    real wake_start = 0.0;
    real wake_limit = 0.0;
    int  releases   = 0;
    int  wakes      = 0;
    real wake_ns    = 0.0;

    task automatic close_wake();
        if (wake_open && $realtime - wake_start > wake_limit)
            fail($sformatf("ready not up %0.1f ns after the release", wake_limit));
        wake_open = 1'b0;
    endtask

    always @(negedge pd) begin
        releases++;
        wake_open  = 1'b1;
        wake_start = $realtime;
        wake_limit = WakeMax * half_ns / HalfFast;
    end

    always @(posedge pd, mode) close_wake();

    always @(posedge ready) begin
        if (wake_open) begin
            wakes++;
            if (half_ns == HalfFast && $realtime - wake_start > wake_ns)
                wake_ns = $realtime - wake_start;
        end
        close_wake();
    end

    // ------------------------------------------------------------------------
    // Clock rate at low current
    // ------------------------------------------------------------------------
    // Every clk phase in which lowp is high at any time must last a 5 MHz
    // half period.
    bit  low_phase   = 1'b0;
    real phase_start = 0.0;

    always @(posedge lowp) low_phase = 1'b1;

    always @(clk) begin
        if (low_phase && $realtime - phase_start < HalfSlow - 0.001)
            fail("clk faster than 5 MHz with lowp high");
        phase_start = $realtime;
        low_phase   = 1'b0;
        #Settle;
        if (lowp === 1'b1) low_phase = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #Settle;
    endtask

    // pd is launched on a falling edge, as the usage rules ask
    task automatic wake(input int settle_cycles);
        @(negedge clk);
        #0.2;
        pd = 1'b0;
        #Settle;
        if (bias_pd !== 1'b0) fail("bias_pd did not fall with pd");
        if (sw_en !== 1'b0) fail("sw_en rose before a clk edge");
        cycles(settle_cycles);
    endtask

    task automatic set_rate(input real half);
        @(posedge clk);
        half_ns = half;
    endtask

    task automatic change_mode_in_phase1(input logic value);
        @(posedge clk);
        #(half_ns / 2.0);
        mode = value;
    endtask

    task automatic change_mode_in_phase2(input logic value);
        @(negedge clk);
        #(half_ns / 2.0);
        mode = value;
    endtask

    task automatic expect_ready(input logic value, input string where);
        if (ready !== value) fail($sformatf("ready %b expected %s", ready, where));
    endtask

    task automatic report();
        close_wake();
        $display("conversions = %0d", conversions);
        $display("residues = %0d", residues);
        $display("residue_mv = %0.3f", residue_mv);
        $display("releases = %0d", releases);
        $display("wakes = %0d", wakes);
        $display("wake_ns = %0.1f", wake_ns);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    // A sequencer that never drops ready would stall the scenarios below. The
    // figures are printed and judged either way, so a stall fails on them.
    initial begin
        #1ms;
        fail("scenarios timed out");
        report();
        $finish;
    end

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    initial begin
        logic [5:0] outputs;

        // Reset with the clock stopped
        $timeformat(-9, 3, " ns", 0);
        #1;
        pd = 1'b1;
        #4;
        outputs = {sw_en, hold1, pre, lowp, bias_pd, ready};
        for (int i = 0; i < 6; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
        if (outputs !== 6'b010010) fail("reset state");
        armed = 1'b1;

        // Clock restarted under pd, then the first wake in full mode
        clk_run = 1'b1;
        cycles(4);
        wake(N + 2);
        expect_ready(1'b1, "after the first wake");
        cycles(10);

        // Enter low mode, rate lowered first, mode raised in phase 2
        set_rate(HalfSlow);
        cycles(2);
        change_mode_in_phase2(1'b1);
        cycles(2);
        expect_ready(1'b0, "after raising mode in phase 2");
        if (lowp !== 1'b1) fail("lowp did not rise");
        cycles(N + 4);
        expect_ready(1'b1, "in low mode");

        // Leave low mode in phase 1, full rate only once ready has dropped
        change_mode_in_phase1(1'b0);
        @(negedge ready);
        half_ns = HalfFast;
        cycles(N + 3);
        expect_ready(1'b1, "back in full mode");
        if (lowp !== 1'b0) fail("lowp did not fall");

        // Review case under the rule: mode lowered on a falling edge at 5 MHz
        set_rate(HalfSlow);
        change_mode_in_phase1(1'b1);
        cycles(N + 4);
        @(negedge clk);
        mode = 1'b0;
        @(negedge ready);
        half_ns = HalfFast;
        cycles(N + 4);
        expect_ready(1'b1, "after the review case");

        // Mode changes during the count restart it
        set_rate(HalfSlow);
        change_mode_in_phase2(1'b1);
        cycles(3);
        change_mode_in_phase1(1'b0);
        cycles(2);
        change_mode_in_phase2(1'b1);
        cycles(N + 4);
        expect_ready(1'b1, "after changes inside the count");
        if (lowp !== 1'b1) fail("lowp lost the last mode");

        // A mode pulse between two edges is never seen
        @(posedge clk);
        #10;
        mode = 1'b0;
        #20;
        mode = 1'b1;
        cycles(N + 2);
        if (lowp !== 1'b1) fail("lowp took a mode pulse between edges");
        expect_ready(1'b1, "after a mode pulse between edges");

        // pd in phase 2 of a low-mode conversion
        @(negedge clk);
        #40;
        pd = 1'b1;
        #Settle;
        if (sw_en !== 1'b0 || ready !== 1'b0 || lowp !== 1'b0)
            fail("pd in phase 2");
        cycles(3);
        mode = 1'b0;
        half_ns = HalfFast;
        wake(N + 3);
        expect_ready(1'b1, "after pd in phase 2");

        // pd in phase 1 of a full-mode conversion
        @(posedge clk);
        #7.3;
        pd = 1'b1;
        cycles(2);
        wake(N + 3);
        expect_ready(1'b1, "after pd in phase 1");

        // pd inside the count
        @(negedge clk);
        #0.2;
        pd = 1'b1;
        cycles(2);
        wake(1);
        #13;
        pd = 1'b1;
        cycles(1);
        wake(N + 2);
        expect_ready(1'b1, "after pd inside the count");

        // Wake in low mode with mode already high
        set_rate(HalfSlow);
        @(negedge clk);
        pd = 1'b1;
        mode = 1'b1;
        cycles(2);
        wake(N + 3);
        expect_ready(1'b1, "after a wake in low mode");
        if (lowp !== 1'b1) fail("lowp after a wake in low mode");

        // Long power-down with the clock stopped, restarted two periods early
        @(negedge clk);
        pd = 1'b1;
        mode = 1'b0;
        clk_run = 1'b0;
        #20000;
        half_ns = HalfFast;
        clk_run = 1'b1;
        cycles(2);
        wake(N + 2);
        expect_ready(1'b1, "after a long power-down");

        // Random mode and pd events at 5 MHz, kept clear of clk edges
        set_rate(HalfSlow);
        for (int i = 0; i < 300; i++) begin
            repeat ($urandom_range(0, 8)) @(negedge clk);
            @(clk);
            #(half_ns * $urandom_range(2, 98) / 100.0);
            if ($urandom_range(0, 9) == 0) begin
                pd = 1'b1;
                cycles($urandom_range(0, 3));
                mode = $urandom_range(0, 1);
                @(negedge clk);
                #0.2;
                pd = 1'b0;
            end else begin
                mode = !mode;
            end
        end
        cycles(N + 4);
        expect_ready(1'b1, "after the random run");

        report();
        $finish;
    end

endmodule
