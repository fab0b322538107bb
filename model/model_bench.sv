// ============================================================================
// model_bench.sv    product logic around the modulator model
// ============================================================================

`timescale 1ns / 1ps

module model_bench;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    // +parameters=FILE  one "name value" line a parameter, every one once
    // +results=N        decimator outputs to write before the run ends
    // +len=R            decimator half length
    // +out=FILE         one line "time_ns dout" a result
    // +noise=FILE       optional, one voltage a bit cycle added to Vos
    localparam real CLOCK_PERIOD  = 500.0;
    localparam real RESET_RELEASE = 20100.0;

    logic        clk;
    logic        rst_n = 1'b0;
    logic [11:0] len;
    logic [3:0]  phase_n;
    logic        eval_n;
    logic [4:1]  tap;
    logic [4:1]  tap_n;
    logic        bs;
    logic        strobe;
    logic [23:0] dout;
    logic        dvalid;
    logic        decision;

    solidbridge_logic logic_top (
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

    modulator_model model (
        .CLK      (clk),
        .RST_N    (rst_n),
        .PHASE_N  (phase_n),
        .TAP      (tap),
        .DECISION (decision)
    );

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    localparam int PARAMETERS = 15;

    // Index of a parameter in the file, -1 for an unknown name
    function automatic int parameter_index(input logic [8*24-1:0] name);
        case (name)
            "vdd":                 return 0;
            "c1":                  return 1;
            "i0":                  return 2;
            "i1":                  return 3;
            "i2":                  return 4;
            "i3":                  return 5;
            "i4":                  return 6;
            "gd":                  return 7;
            "vos":                 return 8;
            "gain":                return 9;
            "ratio_integrator":    return 10;
            "ratio_compensation1": return 11;
            "ratio_compensation2": return 12;
            "ratio_compensation3": return 13;
            "ratio_compensation4": return 14;
            default:               return -1;
        endcase
    endfunction

    task automatic set_parameter(input int index, input real value);
        case (index)
            0:  model.vdd = value;
            1:  model.c1 = value;
            2:  model.i0 = value;
            3:  model.i_tap[1] = value;
            4:  model.i_tap[2] = value;
            5:  model.i_tap[3] = value;
            6:  model.i_tap[4] = value;
            7:  model.gd = value;
            8:  model.vos = value;
            9:  model.gain = value;
            10: model.ratio_integrator = value;
            11: model.ratio_compensation[1] = value;
            12: model.ratio_compensation[2] = value;
            13: model.ratio_compensation[3] = value;
            14: model.ratio_compensation[4] = value;
            default: ;
        endcase
    endtask

    task automatic read_parameters(input string path);
        integer file, count, index;
        logic [8*24-1:0] name;
        real value;
        int given [0:PARAMETERS-1];
        foreach (given[k]) given[k] = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "unreadable line in %s", path);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "unknown parameter '%s'", name);
            if (given[index] != 0) $fatal(1, "parameter '%s' given twice", name);
            given[index] = 1;
            set_parameter(index, value);
        end
        $fclose(file);
        foreach (given[k]) if (given[k] == 0) $fatal(1, "parameter %0d of %0d missing in %s", k + 1, PARAMETERS, path);
        if (model.c1 <= 0.0 || model.gd <= 0.0 || model.gain <= 0.0 || model.vdd <= 0.0)
            $fatal(1, "c1, gd, gain and vdd must be positive");
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    integer results, written, out_file, length, limit;
    string  parameter_path, out_path, noise_path;

    // CLK rises at every multiple of its period, as in the transistor bench,
    // and RST_N rises between two rising edges.
    always begin
        clk = 1'b1;
        #(CLOCK_PERIOD / 2.0);
        clk = 1'b0;
        #(CLOCK_PERIOD / 2.0);
    end

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters");
        if (!$value$plusargs("results=%d", results) || results < 1) $fatal(1, "no +results");
        if (!$value$plusargs("len=%d", length) || length < 1 || length > 4095) $fatal(1, "no +len");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out");
        len = length[11:0];
        read_parameters(parameter_path);
        if ($value$plusargs("noise=%s", noise_path)) begin
            model.noise_file = $fopen(noise_path, "r");
            if (model.noise_file == 0) $fatal(1, "cannot open noise file %s", noise_path);
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cannot open %s", out_path);
        written = 0;

        #(RESET_RELEASE) rst_n = 1'b1;

        // A run that stops converting ends by count, not by time.
        limit = 4 * (32 + 2 * length * (results + 1)) + 100;
        repeat (limit) @(posedge clk);
        $fatal(1, "%0d results of %0d after %0d clock periods", written, results, limit);
    end

    // DOUT is read 1 ns after DVALID rises, clear of the edge that set both.
    always @(posedge dvalid) begin
        #1;
        $fdisplay(out_file, "%0.1f %0d", $realtime - 1.0, dout);
        written = written + 1;
        if (written == results) begin
            $fclose(out_file);
            $finish;
        end
    end

endmodule
