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
     - ``tests/test_loop_model.tcl``; the conversion bench at all five corners, which does not
       complete yet (open item).
   * - R2
     - With the latch as tap 0 the DAC edge moves with the comparator's resolve time, and
       without b[n-4] the compensation cannot reach a plain second-order noise transfer.
     - medium
     - Four flip-flops after the latch on the end-of-P3 edge, compensation from b[n-1] to
       b[n-4].
     - ``xschem/fir_dac.sch`` has four flip-flops, and the timing bench checks their shift
       order; conversion_typ (open item).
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
     - RST_N shorts C1 and C2 and presets the delay line to 1010.
     - Every conversion run starts from a supply ramp with RST_N low; the own row
       integrator_swing holds V1 within 0.3 V of its common mode until the first DVALID (open
       item with the conversion).
   * - R5
     - Releasing loop and decimator together made the first DVALID cover a half window that
       includes the settling cycles.
     - medium
     - A 32-cycle settle counter, and DVALID held until two comb outputs have passed.
     - Decimator bench reset cases; the conversion bench checks that the first DVALID comes
       288 cycles after reset.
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
     - Conversion at fast_hot with the integrator_swing row (open item with the conversion).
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
