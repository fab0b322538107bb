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
     - The model's trim cases (pending with the model).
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
     - resolution bench (pending).
   * - R10
     - The conversion bench's power leaves out the decimator, which runs under d_cosim.
     - low
     - power_uw adds the decimator's power from OpenSTA with the bitstream's activity.
     - power row (pending until the decimator's part is in the figure).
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
     - The model bench's trim cases at codes 0, 4 and 7 (pending with the model).
   * - D5
     - Mismatch taken from separate block decks gives one seed different draws in each deck.
     - low
     - The model bench simulates the blocks that feed one sample in one netlist.
     - The model bench over its 20 samples (pending with the model).
