// ============================================================================
// logic_broken_decimator.sv    decimator source that does not compile
// ============================================================================

`timescale 1ns / 1ps

module decimator (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [11:0] LEN,
    input  logic        BS,
    output logic [23:0] DOUT,
    output logic        DVALID
);

    assign DOUT = undeclared_result;

endmodule
