// ============================================================================
// decimator_tb.sv    self-checking decimator testbench against a window model
// ============================================================================

`timescale 1ns / 1ps

module decimator_tb;

    localparam int PERIOD  = 2000;
    localparam int SETTLE  = 32;
    localparam int HISTORY = 8192;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b1;
    logic        en     = 1'b0;
    logic [11:0] len    = 12'd2;
    logic        bs     = 1'b0;
    logic [23:0] dout;
    logic        dvalid;

    decimator dut (
        .CLK    (clk),
        .RST_N  (rst_n),
        .EN     (en),
        .LEN    (len),
        .BS     (bs),
        .DOUT   (dout),
        .DVALID (dvalid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Strobe
    // ------------------------------------------------------------------------
    // EN is high on one rising edge in four, as the sequencer drives it, and
    // runs freely through every reset.
    int tick = 0;

    always @(negedge clk) begin
        tick = (tick + 1) % 4;
        en   = tick == 0;
    end

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // The expected result is the weighted count taken straight from the stored
    // bits: weights 1 to R on the newest R bits and R-1 down to 0 on the R
    // before them. The model steps on strobe edges only, so edges counts
    // bitstream cycles.
    int          edges;
    logic        fresh;
    int          start;
    int          model_length;
    logic        history [HISTORY];
    logic        expect_valid;
    logic [23:0] expect_dout;

    function automatic logic [23:0] window_sum(int newest, int half);
        longint total = 0;
        for (int j = 0; j < 2 * half; j++) begin
            int weight = (j < half) ? j + 1 : 2 * half - 1 - j;
            total += weight * history[(newest - j) % HISTORY];
        end
        return total[23:0];
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges        = 0;
            start        = SETTLE + 1;
            model_length = 0;
            expect_valid = 1'b0;
            expect_dout  = '0;
            fresh        = 1'b0;
        end else if (en) begin
            int integrated;

            edges        = edges + 1;
            expect_valid = 1'b0;
            fresh        = 1'b1;

            if (edges <= SETTLE) begin
                model_length = len;
            end else if (len != model_length) begin
                model_length = len;
                start        = edges + 1;
            end else begin
                history[edges % HISTORY] = bs;
                integrated = edges - start + 1;
                if (model_length != 0 && integrated % model_length == 0
                        && integrated >= 2 * model_length) begin
                    expect_valid = 1'b1;
                    expect_dout  = window_sum(edges, model_length);
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;
    int flagged  = 0;
    int last_flag_edge = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at edge %0d: dout %0d dvalid %b, expected %0d %b",
                         what, edges, dout, dvalid, expect_dout, expect_valid);
        end
    endtask

    // Checked after every clock edge, so a DVALID longer or shorter than one
    // bitstream cycle fails. A result is counted once, after its strobe.
    always @(negedge clk) begin
        if (rst_n) begin
            check(dvalid === expect_valid, "dvalid");
            check(dout === expect_dout, "dout");
            if (dvalid === 1'b1 && fresh) begin
                flagged++;
                last_flag_edge = edges;
            end
            fresh = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    int seed = 20;

    function automatic logic draw(int permille);
        return ($unsigned($random(seed)) % 1000) < permille;
    endfunction

    task automatic apply_reset(input logic [11:0] length);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        len   = length;
        #1;
        check(dout === '0 && dvalid === 1'b0, "outputs cleared by reset");
        repeat (3) @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    task automatic next_strobe();
        do @(posedge clk); while (en !== 1'b1);
        #1;
    endtask

    // Drives bits of the given density, one after each strobe, until the
    // given number of flagged results has passed, and returns the strobe
    // edge of the first of them.
    task automatic run(input int permille, input int results, output int first_edge);
        int seen = flagged;
        int limit = edges + (results + 2) * 2 * 4096 + SETTLE + 8;
        first_edge = -1;
        while (flagged - seen < results && edges < limit) begin
            next_strobe();
            @(negedge clk);
            #10;
            if (first_edge < 0 && flagged > seen)
                first_edge = last_flag_edge;
            bs = draw(permille);
        end
        check(flagged - seen >= results, "enough flagged results");
        if (first_edge < 0 && flagged > seen)
            first_edge = last_flag_edge;
    endtask

    task automatic run_constant(input logic level, input int results, input logic [23:0] known);
        int first_edge;
        bs = level;
        run(level ? 1000 : 0, results, first_edge);
        check(dout === known, "known full-scale answer");
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        int first_edge;
        int change_edge;

        // lengths and densities
        apply_reset(12'd2);
        run(500, 20, first_edge);
        check(first_edge == SETTLE + 4, "first result at R = 2");

        apply_reset(12'd128);
        run(300, 6, first_edge);
        check(first_edge == 288, "first result at R = 128");

        apply_reset(12'd128);
        run_constant(1'b0, 3, 24'd0);

        apply_reset(12'd2500);
        run(810, 3, first_edge);
        check(first_edge == SETTLE + 5000, "first result at R = 2500");

        apply_reset(12'd4095);
        run_constant(1'b1, 3, 24'd16769025);

        apply_reset(12'd4095);
        run(810, 3, first_edge);

        // reset in the middle of a window
        apply_reset(12'd128);
        run(500, 2, first_edge);
        repeat (77) @(negedge clk);
        apply_reset(12'd128);
        run(500, 2, first_edge);
        check(first_edge == 288, "first result after a mid-window reset");

        // longer window without reset
        repeat (50) @(negedge clk);
        #(PERIOD / 4);
        len = 12'd300;
        next_strobe();
        change_edge = edges;
        run(400, 3, first_edge);
        check(first_edge == change_edge + 600, "first result after LEN 128 to 300");

        // shorter window without reset
        repeat (123) @(negedge clk);
        #(PERIOD / 4);
        len = 12'd50;
        next_strobe();
        change_edge = edges;
        run(700, 4, first_edge);
        check(first_edge == change_edge + 100, "first result after LEN 300 to 50");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
