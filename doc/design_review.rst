=============
Design review
=============

1 Review of the plan
====================

The plan was reviewed before design work by readers who had only the specification and the
plan. They worked concrete cases by hand and reported faults that they could show. A second
reading of the plan added case S1. Each finding, its fix and the test or run that covers it are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Coefficients solved for a quarter-period excess delay put the noise-transfer poles on or
       outside the unit circle at fast corners, because the V1 sample (end of P0) is 3T/4 ahead
       of the DAC edge (end of P3).
     - high
     - The loop model uses the real timing (0.25 and 0.75 of a DAC value to the next two
       samples) and is run over Iu T/C1 from 0.7 to 1.5 of typical with mu from 0.1 to 0.9.
     - ``tests/test_loop_model.tcl``; the conversion bench at all five corners.
   * - R2
     - With the latch as tap 0 the DAC edge moves with the comparator's resolve time, and
       without b[n-4] the compensation cannot reach a plain second-order noise transfer.
     - medium
     - Four flip-flops after the latch on the end-of-P3 edge, compensation from b[n-1] to
       b[n-4].
     - The sequencer has four delay-line flip-flops, and its Icarus bench checks their shift
       order; conversion_typ.
   * - R3
     - The OTA benches close their loops only through integrating capacitors, so offset times
       gain rails the outputs and gain is read at a clipped point.
     - high
     - A testbench-only DC servo nulls the output difference in ota1_dc, ota1_loop and
       ota2_loop.
     - ota1_dc over 40 samples at slow_cold and slow_hot; the ota1_dc deck fails when the
       servoed output difference exceeds 1 mV.
   * - R4
     - With RST_N low and the taps at 0, 2.1 Iu flows into C1 and ota1 rails within 15 us.
     - medium
     - RST_N resets both integrators (differentially, see D3) and presets the delay line to
       1010.
     - Every conversion run starts from a supply ramp with RST_N low; the own row
       integrator_swing holds V1 within 0.3 V of its common mode until the first DVALID.
   * - R5
     - Releasing loop and decimator together made the first DVALID cover a half window that
       includes the settling cycles.
     - medium
     - A 32-cycle settle counter, and DVALID held until two comb outputs have passed.
     - Decimator bench reset cases; the sequencer bench and the conversion bench check that the
       first DVALID comes 288 bit cycles after the fourth clock period after reset, to the
       cycle.
   * - R6
     - A one-bit-short decimator register is invisible at LEN 128 and 2500.
     - low
     - The decimator bench runs LEN 4095 with all ones and with a density of 0.81.
     - decimator_bench and the planted register fault.
   * - R7
     - A one-point trim applied to the code leaves 2.05 K at 125 C for a 1.5 % ratio residual.
     - high
     - Temperature is read from ln x with x = n - N mu, and the 27 C trim is an offset on ln x.
     - The model bench's ratio cases at typical (Rp/Ru moved by +2 % and -2 %, own rows
       trim_ratio_up and trim_ratio_down at 2.0 C), and trim_error over the five corners and
       trim_error_mismatch over 20 samples.
   * - R8
     - C1 = 20 pF lets ota1 swing 0.34 V at fast_hot.
     - medium
     - C1 is 24 pF per side.
     - Conversion at fast_hot with the integrator_swing row. C1 has since grown to 54 pF (Design
       failures, section 1.12).
   * - R9
     - Ota1 noise was rated at 1.7 mK per uV instead of 0.83 mK.
     - low
     - Budget corrected, ota1 held to 3 uV rms in band.
     - The resolution bench at typical, which prints the shares of ota1 and of the resistors
       and converts the .noise density through the model.
   * - R10
     - The conversion bench's power leaves out the decimator, which runs under d_cosim.
     - low
     - power_uw adds the decimator's power from OpenSTA with the bitstream's activity.
     - The conversion bench's power_uw, the sum of power_analog_uw (ngspice) and
       power_logic_uw (OpenSTA on the routed netlist of ``make flow``, with the activity of a
       gate-level run of the conversion's own bits, whose DOUT must equal the conversion's);
       power row at typical.
   * - S1
     - A change of LEN in mid-window restarted the count but not the integrators, so the
       second output after the change mixed windows of 164 and 64 cycles and was arbitrary.
     - medium
     - A change of LEN clears the integrators, combs and counter, and DVALID is held until two
       comb outputs of the new length have passed.
     - Decimator bench cases with LEN raised and lowered in mid-window without reset.

2 Review of the logic partition
===============================

The logic was moved to event-driven SystemVerilog under d_cosim, with the switch drivers, their
interlocks, the comparator and its latch kept at transistor level. The changed plan was
reviewed in the same way, and its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - If the comparator's reset erased the latch, the first flip-flop would race the reset at
       its sampling edge, and a flip-flop model with no delay would hide the race.
     - medium
     - Inverters between the StrongARM and the NAND latch hold the decision through the reset,
       about 490 ns before the sampling edge.
     - Own row latch_margin of the conversion bench: the least time from the latch output's last
       change to the sampling edge over the whole run, at least 100 ns at every corner.
   * - D2
     - Gating the SC phases by CLK's low half would add time points at every falling edge, so
       the CPU budget would not hold.
     - medium
     - Every phase edge follows the CLK rising edge; non-overlap and break-before-make are made
       in the transistor-level driver cells.
     - CPU seconds of every conversion, printed by the bench and recorded in Conversion runs.
   * - D3
     - Shorting each C1 in reset ties ota1's outputs to the bridge common mode against its CMFB,
       which saturates at typical and fast_hot and starves the tail at slow_cold.
     - medium
     - Reset shorts V1P to V1M, X to Y, and C2.
     - The conversion from reset release at every corner with integrator_swing; own rows
       ota1_reset_output_cm and ota1_reset_saturation, the RST_N-low case of ota1_dc at
       slow_cold.
   * - D4
     - The trim switches' on-resistance does not track rsil, and the number in the path changes
       with the code.
     - low
     - Each trim switch under 0.2 % of Rp; the model bench includes codes 0 and 7.
     - The model bench's trim cases at typical, codes 0 and 7 reached through the rhigh sheet
       resistance (own rows trim_code0 and trim_code7 at 2.0 C), beside code 4 of the nominal
       part.
   * - D5
     - Mismatch taken from separate block decks gives one seed different draws in each deck.
     - low
     - The model bench simulates the blocks that feed one sample in one netlist.
     - The model bench simulates bridge_core, ota1 and bias in one ngspice netlist for each
       corner and each of its 20 samples.

3 Review of the drawn core and of the model plan
================================================

The landing that drew the core was read as a designer would, run as a new user would, and run
at corners that no locked row names. The plan of the model, the trim and the resolution
estimate was then reviewed by a reader who had only the specification and the changed plan.
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - RST_N released inside a flip-flop's recovery or removal window can leave the one-hot
       phase ring with no hot bit or two, which never recovers until the next reset.
     - medium
     - A two-flip-flop reset synchronizer for the logic and a self-correcting phase ring.
     - The sequencer bench (row sequencer_bench): RST_N released 0, 0.1, 1, 100 and 250 ns
       after a CLK rise, each time released on the second CLK rise after RST_N, and every one
       of the twelve ring states that are not one hot forced once, each back to one hot
       phase within four periods and then in order. The flow bench times recovery and
       removal from the synchronized reset to every other flip-flop (166 checks each) at the
       slow and fast corners.
   * - L2
     - The schematic's Rp and Rs lacked the fold heads of their layout, so the schematic's
       balance (mu_dc 0.5246 at typ) differed from the extracted core's (0.5290).
     - low
     - Every folded resistor of the schematic carries the length that its layout has, heads
       included (1.336 um a fold for rsil, 0.113 um for rhigh).
     - The DC balance of the schematic and of the extracted core, recorded at typ and
       slow_cold (Design failures, section 1.24).
   * - L3
     - ``make`` on a fresh clone ran a conversion and then failed, because rows printed no
       value, and it printed no temperature.
     - low
     - The conversion bench prints the temperature that DOUT reads through the
       characteristic, its model row and its power with the logic's share.
     - ``make`` on a fresh clone, which exits 0 with every row of the conversion bench
       printed; the README shows its output.
   * - L4
     - At points between the locked corners the conversion stopped with a timestep too
       small, during the supply ramp and around reset release, and whether it stopped hung on
       details that do not change the circuit.
     - high
     - No stop came back at any point tried. A run of the deck under valgrind found that
       d_cosim compares each output with event memory that it never clears, so an output that
       is 1 in reset can fail to reach the circuit, depending on the heap's history. With
       that memory forced to read 1, the phase drivers oscillated through the ramp and the run
       crawled as in the review. Every ngspice run of the deck now starts with glibc's malloc
       perturbation, which fills that memory with a byte that reads as no level, and every
       input follows the supply (Design failures, section 1.23).
     - The start-up bench over a grid of supplies and temperatures at the typical process, in
       CI, with its rows on the swing, the first bits and the bridged reset levels; its run
       with the logic image at a second path (Conversion runs, section 4); own row
       logic_reset_levels of the conversion bench at every corner.
   * - L5
     - Conversions are 90 % of CI's CPU time, and a slow machine of 2 cores would come near
       the 120-minute limit once the model and the flow are added.
     - medium
     - A CPU budget for the whole CI run, a conversion cut in time points, and time-outs with
       a margin of two over the slowest recorded run.
     - ``.ci/run`` prints its wall and CPU time against the 120 CPU minutes, and fails over
       them unless ci_cpu is open. The conversion's time-out carries the margin. Three recorded
       attempts to cut the time points stopped five of twelve conversions (Design failures,
       section 1.25), so the cut is not made, and the last ``.ci/run`` on a clean clone took
       243.1 CPU minutes (open items conversion_cpu and ci_cpu). The 2-core run was not
       made.
   * - M1
     - The noise density at X and Y misses most of ota1's own noise, because in band the C1
       loop is open against the bridge conductance.
     - high
     - The density is input-referred at a source in series with ota1's inputs, with V1P - V1M
       as the output.
     - The resolution bench prints the shares of ota1, rsil and rhigh, each of which must be
       non-zero.
   * - M2
     - Forcing trim code 0 at typical puts mu below zero at -40 C, so DOUT clips and the case
       reads the clipping, not the switches.
     - medium
     - Codes 0 and 7 are reached by moving the rhigh sheet resistance so that the search picks
       them.
     - The model bench's trim-code cases, which fail when the search picks another code.
   * - M3
     - Thirty results at LEN 2500 filter out the flicker noise below about 6.5 Hz and read low.
     - low
     - A record of 200 results (1 s), with the rms of the density through the sinc2 response
       from 1 Hz printed beside it.
     - The resolution bench and its own row resolution_agreement (within 20 %).
   * - M4
     - With a synchronizer the first DVALID lands 577 to 578 us after RST_N, and a bench that
       counts from the first CLK rise fails.
     - low
     - The benches count from the synchronized release, and the datasheet gives both counts.
     - The sequencer bench checks the first DVALID at t1 + 4 T (32 + 2 LEN) from the first
       CLK rise after the synchronized release, 597.5 us for RST_N at 20.1 us and LEN 128.
       The conversion and start-up benches count from the same edge, and the conversion bench
       fails when DVALID comes more than half a CLK period off. The datasheet, section 4,
       gives both counts.
