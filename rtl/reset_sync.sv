// ============================================================================
// reset_sync.sv    reset synchronizer for the logic
// ============================================================================

`timescale 1ns / 1ps

module reset_sync (
    input  logic CLK,
    input  logic RST_N,
    output logic RST_SYNC_N
);

    // RST_N may rise inside the recovery window of the first flip-flop; the
    // second gives it a whole CLK period to resolve before any other
    // register leaves reset.
    logic first;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            first      <= 1'b0;
            RST_SYNC_N <= 1'b0;
        end else begin
            first      <= 1'b1;
            RST_SYNC_N <= first;
        end
    end

endmodule
