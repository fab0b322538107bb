// ============================================================================
// logic_reset_tb.sv    unknown output bits of the logic after reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int PERIOD = 500;
    localparam int WIDTH  = 40;

    logic        clk      = 1'b0;
    logic        rst_n    = 1'b1;
    logic        decision = 1'b0;
    logic [11:0] len      = 12'd4;
    logic [3:0]  phase_n;
    logic        eval_n;
    logic [4:1]  tap;
    logic [4:1]  tap_n;
    logic        bs;
    logic        strobe;
    logic [23:0] dout;
    logic        dvalid;
    int          samples  = 0;
    int          unknowns = 0;
    int          seed     = 7;

    solidbridge_logic dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .DECISION (decision),
        .LEN      (len),
        .PHASE_N  (phase_n),
        .EVAL_N   (eval_n),
        .TAP      (tap),
        .TAP_N    (tap_n),
        .BS       (bs),
        .STROBE   (strobe),
        .DOUT     (dout),
        .DVALID   (dvalid)
    );

    task automatic sample();
        logic [WIDTH-1:0] outputs = {dout, dvalid, strobe, bs, tap_n, tap, eval_n, phase_n};
        samples++;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    // Every register starts unknown. Reset is asserted with the clock
    // stopped, so the outputs must clear without an edge.
    initial begin
        #(PERIOD * 3);
        rst_n = 1'b0;
        #1;
        sample();

        repeat (8) begin
            #(PERIOD / 2) clk = ~clk;
            sample();
        end

        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2 * 600) begin
            #(PERIOD / 2) clk = ~clk;
            if (!clk) begin
                sample();
                decision = $random(seed);
            end
        end

        $display("RESULT samples=%0d unknowns=%0d", samples, unknowns);
        $finish;
    end

endmodule
