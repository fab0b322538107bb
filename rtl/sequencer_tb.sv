// ============================================================================
// sequencer_tb.sv    self-checking testbench of the whole logic
// ============================================================================

`timescale 1ns / 1ps

// RST_N releases the logic through two flip-flops on CLK. With t1 the first
// CLK rising edge after the synchronized release (the third rise after RST_N,
// or the fourth when RST_N rises with a CLK edge), the first shift edge is
// t1 + 3 T, the first strobe edge (the first edge on which the decimator sees
// STROBE high) is t1 + 4 T, and the first DVALID rises on strobe edge
// SETTLE + 2 LEN, at t1 + 4 T (SETTLE + 2 LEN). For LEN 128, RST_N at 20.1 us,
// t1 = 21.5 us and T = 0.5 us that is strobe edge 288 at 597.5 us.

module sequencer_tb;

    localparam int PERIOD  = 500;
    localparam int SETTLE  = 32;
    localparam int HISTORY = 8192;

    logic        clk      = 1'b0;
    logic        running  = 1'b0;
    logic        rst_n    = 1'b1;
    logic        decision = 1'b0;
    logic [11:0] len      = 12'd128;
    logic [3:0]  phase_n;
    logic        eval_n;
    logic [4:1]  tap;
    logic [4:1]  tap_n;
    logic        bs;
    logic        strobe;
    logic [23:0] dout;
    logic        dvalid;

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

    // ------------------------------------------------------------------------
    // Clock and decisions
    // ------------------------------------------------------------------------
    // The clock stops low when running falls. Decisions change on every
    // falling edge, so a shift on any edge but the end of phase 3 is seen.
    int seed = 1234;

    always begin
        #(PERIOD / 2);
        if (running || clk)
            clk = ~clk;
    end

    always @(negedge clk)
        decision = $random(seed);

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    int          phase;
    int          edges;
    int          shifts;
    int          strobes;
    int          results;
    logic [4:1]  model_tap;
    logic        model_strobe;
    logic        model_valid;
    logic [23:0] model_dout;
    logic        shift_edge;
    logic        history [HISTORY];

    function automatic logic [23:0] window_sum(int newest, int half);
        longint total = 0;
        for (int j = 0; j < 2 * half; j++) begin
            int weight = (j < half) ? j + 1 : 2 * half - 1 - j;
            total += weight * history[(newest - j) % HISTORY];
        end
        return total[23:0];
    endfunction

    // The bit that strobe n feeds the decimator is the decision taken at
    // shift n, one clock earlier. The reference follows the synchronized
    // reset, whose own timing is checked against RST_N below.
    logic released;
    assign released = dut.reset_n;

    always @(posedge clk or negedge released) begin
        if (!released) begin
            phase        = 0;
            edges        = 0;
            shifts       = 0;
            strobes      = 0;
            model_tap    = 4'b0101;
            model_strobe = 1'b0;
            model_valid  = 1'b0;
            model_dout   = '0;
            shift_edge   = 1'b0;
        end else begin
            edges      = edges + 1;
            shift_edge = phase == 3;

            if (model_strobe) begin
                int integrated;
                strobes     = strobes + 1;
                model_valid = 1'b0;
                integrated  = strobes - SETTLE;
                if (integrated > 0 && integrated % len == 0 && integrated >= 2 * len) begin
                    model_valid = 1'b1;
                    model_dout  = window_sum(strobes, len);
                    results     = results + 1;
                end
            end

            if (shift_edge) begin
                shifts = shifts + 1;
                history[shifts % HISTORY] = decision;
                model_tap = {model_tap[3:1], decision};
            end

            model_strobe = shift_edge;
            phase        = (phase + 1) % 4;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t ns: phase_n %b eval_n %b tap %b tap_n %b bs %b strobe %b dvalid %b dout %0d",
                         what, $realtime, phase_n, eval_n, tap, tap_n, bs, strobe, dvalid, dout);
        end
    endtask

    task automatic check_preset(input string when);
        check(phase_n === 4'b1110, {"phase 0 in reset ", when});
        check(eval_n === 1'b1, {"EVAL_N high in reset ", when});
        check(tap === 4'b0101 && tap_n === 4'b1010, {"delay line 1010 in reset ", when});
        check(bs === 1'b1, {"BS high in reset ", when});
        check(strobe === 1'b0, {"STROBE low in reset ", when});
        check(dvalid === 1'b0 && dout === '0, {"decimator cleared in reset ", when});
    endtask

    // every output against the model after each rising edge
    logic [4:1] last_tap;
    logic       last_bs;
    int         tap_rises [4:1];
    int         tap_falls [4:1];

    logic checking = 1'b1;

    always @(posedge clk) if (checking) begin
        logic [3:0] active;
        logic       phase_23;
        #1;
        active   = ~phase_n;
        phase_23 = phase == 2 || phase == 3;

        check($countones(active) == 1 && active === 4'(1 << phase), "phase one-hot and in order");
        check(eval_n === !phase_23, "EVAL_N low in phases 2 and 3 only");
        check(tap === model_tap, "delay line order");
        check(tap_n === ~model_tap, "TAP_N complement");
        check(bs === model_tap[1], "BS is the newest decision");
        check(bs === last_bs || shift_edge || $isunknown(last_bs), "BS changes only at a shift edge");
        check(strobe === model_strobe, "STROBE one period after each shift");
        check(dvalid === model_valid, "DVALID");
        check(dout === model_dout, "DOUT is the weighted window");

        if (released && shift_edge)
            for (int i = 1; i <= 4; i++) begin
                if (!last_tap[i] && tap[i]) tap_rises[i]++;
                if (last_tap[i] && !tap[i]) tap_falls[i]++;
            end
        last_tap = tap;
        last_bs  = bs;
    end

    // the reset presets BS without an edge
    always @(negedge released) last_bs = 1'b1;

    // outputs move only with a rising clock edge or the reset
    realtime clock_rise = -1;
    realtime reset_fall = -1;
    logic    watching   = 1'b0;

    always @(posedge clk) clock_rise = $realtime;
    always @(negedge rst_n) reset_fall = $realtime;

    // rising CLK edges from RST_N's rise (an edge at the same instant counts)
    // to the synchronized release
    realtime reset_rise = -1;
    int      rises_to_release;

    always @(posedge rst_n) begin
        reset_rise       = $realtime;
        rises_to_release = 0;
    end
    always @(posedge clk) if (rst_n && !released) rises_to_release++;

    always @(phase_n or eval_n or tap or tap_n or bs or strobe or dout or dvalid)
        if (watching)
            check($realtime == clock_rise || $realtime == reset_fall,
                  "output changes only at a clock rise or reset");

    // first events after a release
    realtime t1;
    realtime first_shift;
    realtime first_strobe_rise;
    realtime first_strobe_fall;
    realtime first_valid;

    always @(posedge clk) if (released && t1 < 0) t1 = $realtime;
    always @(tap) if (released && first_shift < 0) first_shift = $realtime;
    always @(posedge strobe) if (released && first_strobe_rise < 0) first_strobe_rise = $realtime;
    always @(negedge strobe) if (released && first_strobe_fall < 0) first_strobe_fall = $realtime;
    always @(posedge dvalid) if (released && first_valid < 0) first_valid = $realtime;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Releases the reset the given time after a rising edge and runs until
    // the given number of results has been flagged, then checks the first
    // events. The synchronized release must come on the second rising edge
    // after RST_N; a release at a rising edge itself may also take the third.
    task automatic release_reset(input int wanted, input realtime offset);
        realtime t;
        int limit;

        @(posedge clk);
        #(offset);
        t1                = -1;
        first_shift       = -1;
        first_strobe_rise = -1;
        first_strobe_fall = -1;
        first_valid       = -1;
        results           = 0;
        rst_n             = 1'b1;

        limit = 4 * (SETTLE + (wanted + 2) * len) + 8;
        repeat (limit) begin
            @(negedge clk);
            if (results >= wanted)
                break;
        end
        check(results >= wanted, "enough results");
        check(rises_to_release == 2 || (offset == 0 && rises_to_release == 3),
              "synchronized release on the second CLK rise after RST_N");
        if (rises_to_release != 2)
            $display("  offset %0.1f ns: release on rise %0d after RST_N", offset, rises_to_release);

        t = t1 + 4 * PERIOD * (SETTLE + 2 * len);
        check(first_shift == t1 + 3 * PERIOD, "first shift at t1 + 3 T");
        check(first_strobe_rise == t1 + 3 * PERIOD, "STROBE rises at the first shift");
        check(first_strobe_fall == t1 + 4 * PERIOD, "first strobe edge at t1 + 4 T");
        check(first_valid == t, "first DVALID at t1 + 4 T (SETTLE + 2 LEN)");
        if (first_valid != t)
            $display("  LEN %0d: t1 %0t, first DVALID %0t, expected %0t", len, t1, first_valid, t);
    endtask

    logic [3:0] forced_state;

    // Forces one ring state between edges and counts rising edges until one
    // phase is hot, then follows four more edges in order.
    task automatic ring_state(input logic [3:0] state);
        int rises = 0;
        logic [3:0] active;

        @(negedge clk);
        forced_state = state;
        force dut.timing.PHASE_N = forced_state;
        #1;
        release dut.timing.PHASE_N;
        do begin
            @(posedge clk);
            #1;
            rises++;
            active = ~phase_n;
        end while ($countones(active) != 1 && rises < 8);
        check(rises <= 4, "ring holds one hot phase within four periods");
        if (rises > 4)
            $display("  PHASE_N %b: %0d periods to one hot phase", state, rises);
        repeat (4) begin
            logic [3:0] last = active;
            @(posedge clk);
            #1;
            active = ~phase_n;
            check(active === {last[2:0], last[3]}, "ring in order after recovery");
        end
    endtask

    realtime offsets [4] = '{0.0, 0.1, 1.0, PERIOD / 2};
    int      illegal_states = 0;

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // reset with the clock stopped, then running
        #100;
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check_preset("with the clock stopped");
        #199;
        running = 1'b1;
        while ($realtime < 19500)
            @(posedge clk);
        check_preset("with the clock running");

        // LEN 128 with RST_N at 20.1 us, t1 = 21.5 us
        len = 12'd128;
        release_reset(4, PERIOD / 5);
        check(reset_rise == 20100, "RST_N at 20.1 us");
        check(t1 == 21500, "t1 at 21.5 us");
        check(first_valid == 597500, "first DVALID at 597.5 us for LEN 128");

        // reset in mid-run while DVALID is high, clock running
        @(posedge dvalid);
        #(PERIOD + PERIOD / 4);
        check(dvalid === 1'b1, "DVALID still high before the reset");
        rst_n = 1'b0;
        #1;
        check_preset("in mid-run");
        repeat (3) @(negedge clk);
        len = 12'd2;
        release_reset(20, PERIOD / 5);

        // reset in mid-run with the clock stopped
        repeat (7) @(negedge clk);
        running = 1'b0;
        #(PERIOD * 2);
        rst_n = 1'b0;
        #1;
        check_preset("in mid-run with the clock stopped");
        #(PERIOD * 3);
        check_preset("after a stopped clock");
        len = 12'd5;
        running = 1'b1;
        repeat (5) @(posedge clk);
        release_reset(12, PERIOD / 5);

        // RST_N at and near a rising edge and in mid-period
        foreach (offsets[i]) begin
            @(negedge clk);
            rst_n = 1'b0;
            #1;
            check_preset("before an offset release");
            len = 12'd3;
            release_reset(6, offsets[i]);
        end

        // every tap both ways
        for (int i = 1; i <= 4; i++)
            check(tap_rises[i] > 0 && tap_falls[i] > 0, "every tap moves both ways");

        // every state of the ring that is not one hot, once each
        checking = 1'b0;
        watching = 1'b0;
        for (int state = 0; state < 16; state++)
            if ($countones(4'(state)) != 3) begin
                ring_state(4'(state));
                illegal_states++;
            end
        check(illegal_states == 12, "twelve illegal ring states forced");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
