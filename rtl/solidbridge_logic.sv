// ============================================================================
// solidbridge_logic.sv    sequencer and decimator, synthesis top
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

    sequencer timing (
        .CLK      (CLK),
        .RST_N    (RST_N),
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
        .RST_N  (RST_N),
        .EN     (STROBE),
        .LEN    (LEN),
        .BS     (BS),
        .DOUT   (DOUT),
        .DVALID (DVALID)
    );

endmodule
