================
Conversion runs
================

1 Record of whole conversion runs
=================================

The conversion bench (``benches/conversion.tcl``) runs the transistor circuit from a supply
ramp to the first DVALID, 596 us. Each run listed below is on the schematics with estimated
wire loads. A run that ngspice stops is repeated with a maximum step of 70 ns and then 140 ns.
The runs of ``make check`` are cut at 20 minutes; ``make conversion-full`` allows 100. Both
runs of ``make check`` on a clean clone stopped at the same points, so the table lists them once.
The two longer runs used the same 100-minute copy of the configuration that
``make conversion-full`` writes, and shared the machine with other runs.

The runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Corner
     - Run
     - Result
   * - typ
     - make check
     - Trim code 4. Stopped at 117 us (timestep too small, maximum step 100 ns); the second
       run was cut at 20 minutes.
   * - slow_cold
     - make check
     - Stopped at 22.5, 27 and 22.5 us with maximum steps of 100, 70 and 140 ns.
   * - slow_hot
     - make check
     - Stopped at 27 us; the second run was cut at 20 minutes.
   * - fast_cold
     - make check
     - Stopped at 23.5 us with each of the three maximum steps.
   * - fast_hot
     - make check
     - Not stopped, cut at 20 minutes in its first run.
   * - typ
     - 100-minute copy
     - Stopped at 117 us in its first run. The second run (maximum step 70 ns) had not stopped
       after 65 CPU minutes and was ended before its first DVALID.
   * - fast_hot
     - 100-minute copy
     - Had not stopped after 82 CPU minutes and was ended before its first DVALID.
