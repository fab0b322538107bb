// ============================================================================
// decimator.sv    sinc2 decimator with programmable length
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

    localparam int WIDTH  = 24;
    localparam int SETTLE = 32;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    logic [5:0]       settle_count;
    logic [11:0]      length;
    logic [11:0]      position;
    logic             primed;
    logic [WIDTH-1:0] integrator1;
    logic [WIDTH-1:0] integrator2;
    logic [WIDTH-1:0] comb1;
    logic [WIDTH-1:0] comb2;
    logic [WIDTH-1:0] result;

    // ------------------------------------------------------------------------
    // Datapath
    // ------------------------------------------------------------------------
    // Every sum wraps at 2**WIDTH. The output never exceeds 4095**2, which
    // fits in WIDTH bits, so the wrapped differences are exact.
    logic             settled;
    logic             length_changed;
    logic             window_end;
    logic [WIDTH-1:0] sum1;
    logic [WIDTH-1:0] sum2;
    logic [WIDTH-1:0] difference;

    assign settled        = settle_count == SETTLE;
    assign length_changed = LEN != length;
    assign window_end     = position == length - 12'd1;
    assign sum1           = integrator1 + WIDTH'(BS);
    assign sum2           = integrator2 + sum1;
    assign difference     = sum2 - (comb1 << 1) + comb2;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // Every register below moves only on an edge with EN high, one CLK period
    // in four, so its clock is gated rather than its data: clocked every
    // period, its flip-flops would draw most of the logic's power. EN passes
    // the latch while CLK is low, so the gated clock has no glitch.
    logic enable_held;
    logic gated_clock;

    always_latch
        if (!CLK) enable_held <= EN;

    assign gated_clock = CLK & enable_held;

    // ------------------------------------------------------------------------
    // Settle, integrate, comb
    // ------------------------------------------------------------------------
    // Every step below is one bitstream cycle. A change of LEN drops that
    // cycle's bit and restarts the window, so the first flagged result after
    // it covers 2R bits of the new length only.
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) begin
            settle_count <= '0;
            length       <= '0;
            position     <= '0;
            primed       <= 1'b0;
            integrator1  <= '0;
            integrator2  <= '0;
            comb1        <= '0;
            comb2        <= '0;
            result       <= '0;
            DVALID       <= 1'b0;
        end else begin
            DVALID <= 1'b0;

            if (!settled) begin
                settle_count <= settle_count + 6'd1;
                length       <= LEN;
            end else if (length_changed) begin
                length      <= LEN;
                position    <= '0;
                primed      <= 1'b0;
                integrator1 <= '0;
                integrator2 <= '0;
                comb1       <= '0;
                comb2       <= '0;
            end else begin
                integrator1 <= sum1;
                integrator2 <= sum2;

                if (window_end) begin
                    position <= '0;
                    comb1    <= sum2;
                    comb2    <= comb1;
                    primed   <= 1'b1;
                    if (primed && length != '0) begin
                        result <= difference;
                        DVALID <= 1'b1;
                    end
                end else begin
                    position <= position + 12'd1;
                end
            end
        end
    end

    assign DOUT = result;

endmodule
