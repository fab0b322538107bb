// ============================================================================
// modulator_model.sv    real-number model of the modulator
// ============================================================================

`timescale 1ns / 1ps

module modulator_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [3:0] PHASE_N,
    input  logic [4:1] TAP,
    output logic       DECISION
);

    // ------------------------------------------------------------------------
    // Block parameters
    // ------------------------------------------------------------------------
    // Set by the bench from its parameter file before reset is released.
    real vdd;                  // supply (V)
    real c1;                   // integrating capacitor, each side (F)
    real i0;                   // differential current, every tap joined (A)
    real i_tap [1:4];          // current that tap k takes when it is on (A)
    real gd;                   // differential conductance of X and Y (S)
    real vos;                  // ota1 input offset, Y - X (V)
    real gain;                 // ota1 DC gain

    // Capacitor ratios of the sum, from the loop model at its design point:
    // the integrator term against the feedforward term, and each FIR
    // compensation step against the feedforward term per volt of VDD.
    real ratio_integrator;
    real ratio_compensation [1:4];

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real v1;                   // V1P - V1M (V)
    real u2;                   // second integrator, in volts of V1
    real noise;                // input-referred noise of this bit cycle (V)
    real last_time;            // end of the last integration step (ns)
    logic [4:1] taps_held;     // DAC state since last_time

    localparam logic [3:0] P0 = 4'b1110;
    localparam logic [3:0] P1 = 4'b1101;
    localparam logic [3:0] P3 = 4'b0111;

    // ------------------------------------------------------------------------
    // First integrator
    // ------------------------------------------------------------------------
    //   i = I0 - (b1 I1 + b2 I2 + b3 I3 + b4 I4) - Gd e,   e = Vos + V1/A
    //   C1 dV1/dt = i
    // The DAC state is constant over a step, so the step is solved exactly:
    // V1 relaxes towards A (I0 - sum - Gd Vos) / Gd with the time constant
    // A C1 / Gd.
    function automatic real dac_current(input logic [4:1] taps);
        real sum;
        sum = 0.0;
        for (int k = 1; k <= 4; k++) begin
            if (taps[k]) sum += i_tap[k];
        end
        return sum;
    endfunction

    task automatic integrate(input real now);
        real drive, settled, tau, dt;
        dt      = (now - last_time) * 1e-9;
        drive   = i0 - dac_current(taps_held) - gd * (vos + noise);
        settled = gain * drive / gd;
        tau     = gain * c1 / gd;
        v1      = settled + (v1 - settled) * $exp(-dt / tau);
        last_time = now;
    endtask

    // ------------------------------------------------------------------------
    // Sum and comparator
    // ------------------------------------------------------------------------
    //   q = CA Cs/(C2 CF) u2 + V1 + VDD sum_k (Cgk/CF) (2 bk - 1)
    function automatic real sum_node();
        real q;
        q = ratio_integrator * u2 + v1;
        for (int k = 1; k <= 4; k++) begin
            q += ratio_compensation[k] * vdd * (TAP[k] ? 1.0 : -1.0);
        end
        return q;
    endfunction

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // The logic's registers change on the rising CLK edge, so the model acts
    // 1 ns later, on settled phases and taps. Each action belongs to the
    // phase that has just ended: P0 ends with the V1 sample that the SC
    // integrator adds in P1, P2 ends with the sum that the comparator
    // decides at the start of P3, and P3 ends with the DAC edge.
    always @(negedge RST_N) begin
        v1        = 0.0;
        u2        = 0.0;
        DECISION  = 1'b0;
    end

    always @(posedge RST_N) begin
        last_time = $realtime;
        taps_held = TAP;
        next_noise();
    end

    always @(posedge CLK) begin
        if (RST_N) begin
            #1;
            integrate($realtime);
            case (PHASE_N)
                P1: u2 += v1;
                P3: DECISION = sum_node() > 0.0;
                P0: next_noise();
                default: ;
            endcase
            taps_held = TAP;
        end
    end

    // ------------------------------------------------------------------------
    // Noise input
    // ------------------------------------------------------------------------
    // One value a bit cycle, added to Vos, from a file that the bench names;
    // without one the input is quiet.
    integer noise_file = 0;

    task automatic next_noise();
        integer count;
        if (noise_file == 0) begin
            noise = 0.0;
        end else begin
            count = $fscanf(noise_file, "%f\n", noise);
            if (count != 1) $fatal(1, "noise file ran out at %0t", $realtime);
        end
    endtask

endmodule
