// ============================================================================
// sequencer.sv    phase ring, FIR delay line and bitstream strobe
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DECISION,
    output logic [3:0] PHASE_N,
    output logic       EVAL_N,
    output logic [4:1] TAP,
    output logic [4:1] TAP_N,
    output logic       BS,
    output logic       STROBE
);

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    logic       shift;
    logic       restart;
    logic [4:1] taps_shifted;

    // Phase 0 starts only when phases 0 to 2 are all inactive, so a ring with
    // no hot bit or with several shifts them out and holds one hot phase
    // again within four periods.
    assign shift        = !PHASE_N[3];
    assign restart      = &PHASE_N[2:0];
    assign taps_shifted = {TAP[3:1], DECISION};

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // Every output is a flip-flop, so the phase_gen and fir_dac drivers never
    // see a decode glitch. EVAL_N and TAP_N are kept as their own flip-flops
    // for the same reason rather than decoded from PHASE_N and TAP.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            PHASE_N <= 4'b1110;
            EVAL_N  <= 1'b1;
            TAP     <= 4'b0101;
            TAP_N   <= 4'b1010;
            STROBE  <= 1'b0;
        end else begin
            PHASE_N <= {PHASE_N[2:0], !restart};
            EVAL_N  <= PHASE_N[1] & PHASE_N[2];
            STROBE  <= shift;

            if (shift) begin
                TAP   <= taps_shifted;
                TAP_N <= ~taps_shifted;
            end
        end
    end

    assign BS = TAP[1];

endmodule
