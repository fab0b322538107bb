// ============================================================================
// decimator_cosim.sv    decimator with one input and one output vector
// ============================================================================
//
// ngspice runs this module under the d_cosim code model with Icarus. The
// compiled image is built from the project root by
//
//   iverilog -g2012 -s decimator_cosim -o build/rtl/decimator_cosim.vvp \
//       rtl/decimator_cosim.sv rtl/decimator.sv
//
// and a deck instantiates it with digital nodes, listed most significant bit
// first on both sides:
//
//   adecimator [len11 len10 len9 len8 len7 len6 len5 len4 len3 len2 len1 len0
//   +           bs rst_n clk]
//   +          [dvalid dout23 dout22 ... dout1 dout0] decimator_model
//   .model decimator_model d_cosim simulation="ivlng"
//   +      sim_args=["build/rtl/decimator_cosim.vvp"]
//
// The analog side reaches these nodes through adc_bridge and dac_bridge.
// Keep one vector on each side, because d_cosim maps port bits by position.

`timescale 1ns / 1ps

module decimator_cosim (
    input  logic [14:0] din,
    output logic [24:0] dout
);

    decimator core (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .BS     (din[2]),
        .LEN    (din[14:3]),
        .DOUT   (dout[23:0]),
        .DVALID (dout[24])
    );

endmodule
