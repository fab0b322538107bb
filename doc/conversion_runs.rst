===============
Conversion runs
===============

1 Whole conversions
===================

The conversion bench (``benches/conversion.tcl``) finds the trim code at 27 C, takes the DC
balance of the bridge at the corner temperature, and runs the whole circuit from a supply ramp
with RST_N low to the first DVALID, 596.5 us. Every analog block is at transistor level on its
schematic with estimated wire loads, and the sequencer and decimator run under d_cosim. CPU
seconds are the user and system time of the ngspice process, and time points are those that
ngspice reports for the transient. Each run is listed with the run that made it.

The runs of the final design are listed in the following table. They come from ``.ci/run`` on
a clean clone, with all seven conversions running side by side with the other benches on 8
cores, and each is a schematic figure. ``make check`` in the working tree gave the same figures
and time points, with 909 to 924 CPU s for the three slowest runs.

.. list-table::
   :header-rows: 1
   :widths: 16 7 9 9 12 10 10 10 9

   * - Corner
     - Trim
     - CPU s
     - Points
     - First DVALID
     - Error, % FS
     - V1 swing, mV
     - Latch margin, ns
     - Power, uW
   * - typ
     - 4
     - 776
     - 68,810
     - 596.511 us
     - 0.0357
     - 104.6
     - 488.1
     - 46.81
   * - slow_cold
     - 6
     - 857
     - 71,587
     - 596.511 us
     - 0.0051
     - 190.7
     - 481.7
     - 33.03
   * - slow_hot
     - 6
     - 579 to the stop
     - 50,589
     - stopped at 443.5 us
     -
     -
     -
     -
   * - fast_cold
     - 1
     - 867
     - 73,908
     - 596.506 us
     - 0.0169
     - 185.2
     - 488.4
     - 63.07
   * - fast_hot
     - 1
     - 786
     - 69,584
     - 596.511 us
     - 0.0929
     - 277.2
     - 488.5
     - 65.92
   * - slow_cold, sample 1
     - 7
     - 858
     - 72,105
     - 596.511 us
     - 0.1702
     - 195.8
     - 486.2
     - 34.09
   * - slow_cold, sample 2
     -
     -
     - 6,603
     - stopped at 65.5 us
     -
     -
     -
     -

The stops are a timestep too small as the comparator decides after a phase 3 edge (Design
failures, section 1.16). For each completed run the decimator's result equals the sinc2 window
of the bits that it took, DVALID comes at the cycle the sequencer defines, and the logic saw
no step taken back. Every completed run stays under the budget of 15 CPU minutes and over the
aim of 10. Most of the time points lie in the first 2 ns after each rising clock edge, where
the driver cells switch. The excursion of VCM1 from reset release to the first DVALID is 31.6
to 150.2 mV, most of it the settling of VCM1 after the supply ramp (Design failures, section
1.13). Power is the ngspice supply power of the transistor circuit
over the judged window, without the logic.

Earlier runs on the way to this design are recorded in the following list.

- C1 of 36 pF, clock with tanh edges and an edge marker, chgtol 1e-13: all five corners
  converted within 0.0234 to 0.1173 % FS in 725 to 783 CPU s, but V1 showed spikes at
  switching instants (integrator swing 336 mV at typ against 80 mV at the reference settings).
- C1 of 36 pF, chgtol 5e-14: typ, slow_hot and fast_hot converted (0.0296 to 0.0807 % FS, 820
  to 914 CPU s); fast_cold stopped at 383.5 us, slow_cold at 339.5 us and mismatch sample 2 at
  389.5 us. fast_hot swung 395 mV, 387 mV of it in the start-up transient, which led to C1 of
  54 pF (Design failures, section 1.12).
- C1 of 54 pF with a PULSE clock: typ, slow_cold, fast_hot and both mismatch samples converted
  (0.0002 to 0.17 % FS, 872 to 1004 CPU s); fast_cold stopped at 495.5 us and slow_hot at
  433.5 us.

2 Numerical settings
====================

The conversion deck sets reltol 1e-3, chgtol 5e-14, gear integration and event iteration limits of 100, and restores trtol 7
with ``set xtrtol=7``. The following table compares it at typical with the reference settings,
reltol 1e-4 and gear with the default charge tolerance of 1e-14, on the same deck
(``make conversion-reference``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 12 12 12 10

   * - Settings
     - DOUT
     - Error, % FS
     - V1 swing, mV
     - Power, uW
     - CPU s
     - Points
   * - chosen (``make check``)
     - 8600
     - 0.0357
     - 104.6
     - 46.81
     - 802
     - 68,810
   * - reference (``make conversion-reference``)
     - 8595
     - 0.0052
     - 88.2
     - 45.19
     - 2629
     - 250,000

The converted values differ by 5 LSB, 0.031 % FS, against the 0.05 % FS allowed between the two
settings. Neither run took a step back after the logic had advanced, so d_cosim printed no time
reversal. The reference run shows a smaller swing of V1 and less supply power, so the chosen
settings overstate both a little. An earlier pair of runs with C1 of 36 pF gave DOUT 8599 and
8595.

The charge tolerance sets the least charge error that the step control allows on a capacitor,
and the kit's logic nodes of a few fF hold a few fC, so with the default each logic edge was
resolved to a few ps. In 40 us runs at typical a tolerance of 5e-14 cut the time points by about a third
(3,406 against 5,238). A tolerance of 1e-13 saved another 10 % but gave V1 spikes of up to
250 mV at switching instants that the reference run does not have (integrator swing 336 mV at
typical against 80 mV), so it was not taken.

The following settings were tried and not taken:

- A clock with tanh edges and no breakpoint at its edges let ngspice step over the rising
  edge: at fast_cold the logic saw an edge 59 ns late. The rising edges now carry breakpoints
  from a separate source with no load.
- A PULSE clock puts breakpoints at its falling edges too, and each breakpoint restarts the step
  from a few ps, which cost about 19 time points a falling edge.
- A marker pulse of 1 ps edges, dac_bridge edges of 0.2 ns and a maximum step of 200 ns each
  gave more time points than the chosen deck in 40 us runs at typical.

3 Runs of the first cut
=======================

The first cut had its flip-flops and phase decode at transistor level. Its runs of
``make check`` stopped with a timestep too small at 22.5 to 27 us at slow_cold, slow_hot and
fast_cold, and at 117 us at typ, and a run at fast_hot had not reached its first DVALID after
82 CPU minutes. Design failures, section 1.10, gives the cause.
