// ============================================================================
// tp_seq.sv  wake-up and mode sequencer of the residue stage
// ============================================================================
//
// Usage rules
//   pd is launched on a falling edge of clk, so its release meets recovery
//   by half a period.
//   clk must run at 5 MHz from before mode rises until after ready has
//   dropped on leaving low mode. The current changes only at the edge where
//   ready drops, so a conversion clocked at 20 MHz before that edge still
//   runs at low current.
//
// mode is sampled into mode_q. At the first rising edge where mode_q differs
// from lowp, lowp follows it, ready drops and the wake count runs again, so
// lowp and ready switch on the same edge from a settled register.

module tp_seq #(
    parameter int N = 3
) (
    input  logic clk,
    input  logic pd,
    input  logic mode,
    output logic sw_en,
    output logic hold1,
    output logic pre,
    output logic lowp,
    output logic bias_pd,
    output logic ready
);

    localparam int CountWidth = $clog2(N + 1);

    // The precharge must end one period before ready.
    if (N < 2) begin : gen_bad_count
        $error("tp_seq: N must be at least 2");
    end

    logic                  mode_q;
    logic [CountWidth-1:0] count;
    logic                  restart;

    assign bias_pd = pd;
    assign restart = !sw_en || (mode_q != lowp);

    // ------------------------------------------------------------------------
    // Sequence registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or posedge pd) begin
        // pre stays low with both phases, so every switch opens in power-down
        // and each bootstrap capacitor charges.
        if (pd) begin
            mode_q <= 1'b0;
            lowp   <= 1'b0;
            sw_en  <= 1'b0;
            hold1  <= 1'b1;
            pre    <= 1'b0;
            ready  <= 1'b0;
            count  <= '0;
        end else begin
            mode_q <= mode;
            sw_en  <= 1'b1;

            if (restart) begin
                lowp  <= mode_q;
                hold1 <= 1'b1;
                pre   <= 1'b1;
                ready <= 1'b0;
                count <= CountWidth'(1);
            end else if (!ready) begin
                if (count == CountWidth'(N)) begin
                    hold1 <= 1'b0;
                    ready <= 1'b1;
                end else begin
                    count <= count + 1'b1;
                end
                if (count == CountWidth'(N - 1)) begin
                    pre <= 1'b0;
                end
            end
        end
    end

endmodule
