// ============================================================================
// decimator_reset_tb.sv    unknown output bits after an asynchronous reset
// ============================================================================

`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int PERIOD = 2000;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [11:0] len   = 12'd4;
    logic        bs    = 1'b0;
    logic [23:0] dout;
    logic        dvalid;
    int          samples  = 0;
    int          unknowns = 0;
    int          seed     = 7;

    decimator dut (
        .CLK    (clk),
        .RST_N  (rst_n),
        .LEN    (len),
        .BS     (bs),
        .DOUT   (dout),
        .DVALID (dvalid)
    );

    task automatic sample();
        logic [24:0] outputs = {dvalid, dout};
        samples++;
        for (int i = 0; i < 25; i++)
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
                bs = $random(seed);
            end
        end

        $display("RESULT samples=%0d unknowns=%0d", samples, unknowns);
        $finish;
    end

endmodule
