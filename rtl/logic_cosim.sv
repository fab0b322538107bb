// ============================================================================
// logic_cosim.sv    whole logic with one input and one output vector
// ============================================================================
//
// ngspice runs this module under d_cosim with Icarus. Build from the project
// root with
//
//   iverilog -g2012 -s logic_cosim -o build/rtl/logic_cosim.vvp \
//       rtl/logic_cosim.sv rtl/solidbridge_logic.sv rtl/reset_sync.sv \
//       rtl/sequencer.sv rtl/decimator.sv
//
// d_cosim maps bits by position, and a deck lists its nodes most significant
// bit first on both sides.
//
//   din[0]        CLK             dout[3:0]    PHASE_N[3:0]
//   din[1]        RST_N           dout[4]      EVAL_N
//   din[2]        DECISION        dout[8:5]    TAP[4:1]
//   din[14:3]     LEN[11:0]       dout[12:9]   TAP_N[4:1]
//                                 dout[13]     BS
//                                 dout[14]     STROBE
//                                 dout[15]     DVALID
//                                 dout[39:16]  DOUT[23:0]
//
// The Icarus shim of d_cosim reads one 32-bit word for each port, and a
// wider port hangs ngspice. The 40 output bits therefore leave through two
// ports, upper half first, so a deck still sees dout[39] to dout[0] in order.

`timescale 1ns / 1ps

module logic_cosim (
    input  logic [14:0]  din,
    output logic [39:16] dout_upper,
    output logic [15:0]  dout_lower
);

    logic [39:0] dout;

    assign dout_upper = dout[39:16];
    assign dout_lower = dout[15:0];

    solidbridge_logic core (
        .CLK      (din[0]),
        .RST_N    (din[1]),
        .DECISION (din[2]),
        .LEN      (din[14:3]),
        .PHASE_N  (dout[3:0]),
        .EVAL_N   (dout[4]),
        .TAP      (dout[8:5]),
        .TAP_N    (dout[12:9]),
        .BS       (dout[13]),
        .STROBE   (dout[14]),
        .DVALID   (dout[15]),
        .DOUT     (dout[39:16])
    );

endmodule
