// ============================================================================
// solidbridge_logic.sv    reset synchronizer, sequencer and decimator
// ============================================================================

`timescale 1ns / 1ps

module solidbridge_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        DECISION,
    input  logic [11:0] LEN,
    output logic [3:0]  PHASE_N,
    output logic        EVAL_N,
    output logic [4:1]  TAP,
    output logic [4:1]  TAP_N,
    output logic        BS,
    output logic        STROBE,
    output logic [23:0] DOUT,
    output logic        DVALID
);

    // The analog resets take RST_N directly; every register here leaves
    // reset on a CLK edge.
    logic reset_n;

    reset_sync synchronizer (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .RST_SYNC_N (reset_n)
    );

    sequencer timing (
        .CLK      (CLK),
        .RST_N    (reset_n),
        .DECISION (DECISION),
        .PHASE_N  (PHASE_N),
        .EVAL_N   (EVAL_N),
        .TAP      (TAP),
        .TAP_N    (TAP_N),
        .BS       (BS),
        .STROBE   (STROBE)
    );

    decimator filter (
        .CLK    (CLK),
        .RST_N  (reset_n),
        .EN     (STROBE),
        .LEN    (LEN),
        .BS     (BS),
        .DOUT   (DOUT),
        .DVALID (DVALID)
    );

endmodule
