===============
Conversion runs
===============

1 Whole conversions
===================

The conversion bench (``benches/conversion.tcl``) finds the trim code at 27 C, takes the DC
balance of the bridge at the corner temperature, and runs the whole circuit from a supply ramp
with RST_N low to the first DVALID, 597.5 us. Every analog block is at transistor level, the
bridge core from its extracted netlist (fingers and folds merged by layout/reduce_core.py,
Design failures, section 1.21) and the others from their schematics with estimated wire loads,
and the sequencer and decimator run under d_cosim. CPU seconds are the user and system time of
the ngspice process, and time points are those that ngspice reports for the transient. Each run
is listed with the run that made it.

The runs of the present design are listed in the following table. They come from ``.ci/run``
on a clean clone of the present code, with all seven
conversions running side by side with the other benches on 8 cores. The model gap is the
difference between the transistor result and the model's result at the same corner, from the
bench's own block simulation, and the reading is the temperature that the transistor result
gives through the characteristic, before any trim.

.. list-table::
   :header-rows: 1
   :widths: 16 6 7 9 9 9 9 9 9 9

   * - Corner
     - Trim
     - CPU s
     - Points
     - Error, % FS
     - Model gap, % FS
     - Reading, C
     - V1 swing, mV
     - Latch margin, ns
     - Power, uW
   * - typ
     - 4
     - 1553
     - 85,653
     - 0.0221
     - 0.0183
     - 27.05
     - 89.1
     - 488.0
     - 60.27
   * - slow_cold
     - 6
     - 1494
     - 83,570
     - 0.0171
     - 0.0183
     - -42.74
     - 195.6
     - 487.1
     - 45.78
   * - slow_hot
     - 6
     - 1443
     - 84,330
     - 0.0319
     - 0.0244
     - 121.80
     - 138.9
     - 487.0
     - 46.41
   * - fast_cold
     - 1
     - 1507
     - 87,332
     - 0.0199
     - 0.0244
     - -38.50
     - 210.9
     - 488.5
     - 81.48
   * - fast_hot
     - 1
     - 1534
     - 84,885
     - 0.0464
     - 0.0427
     - 127.10
     - 164.2
     - 488.3
     - 80.55
   * - slow_cold, sample 1
     - 6
     - 1585
     - 90,358
     - 0.0449
     - 0.0671
     - -43.02
     - 205.0
     - 487.2
     - 46.93
   * - slow_cold, sample 2
     - 6
     - 1594
     - 91,363
     - 0.0782
     - 0.0366
     - -42.98
     - 209.4
     - 487.0
     - 46.03

Every run reaches its first DVALID at 597.501 us, the cycle that the sequencer defines with the
synchronized release, and for each the decimator's result equals the sinc2 window of the bits
that it took. No run took a step back after the logic had advanced, and every bridged logic
output stood at its reset level at reset release. Power is the sum of the ngspice supply power
of the transistor circuit over the judged window (46.49 uW at typ) and the logic's power from
OpenSTA on its routed netlist with the activity of the same bits (13.78 uW at typ, at the kit's
typical Liberty, and at its slow and fast Liberty at the other corners). Every run is over the
budget of 15 CPU minutes and 60,000 time points. The CPU seconds of this run are about 25 %
above those of the run before it for the same time points, because the machine carried other
work: the same conversion at typical took 1166 CPU s in a run of ``make`` on a quieter machine.
The time goes to the step control that follows the comparator's regeneration (section 2), and
the attempts to cut it are recorded in Design failures, section 1.25.

Against the run before the reset synchronizer (the last item of the list below), the logic's
first active edge comes 1 us later, the third CLK rise after RST_N. slow_cold, slow_hot and
sample 1 give the same DOUT, and typ, fast_cold, fast_hot and sample 2 move by 1 LSB. V1 swings
29.7 mV more at fast_cold (210.9 against 181.2 mV). The only change in what the circuit does is that
the integrators run for one more microsecond against the preset tap sum of 2 before the logic
starts, and no run has isolated it as the cause.

Earlier runs on the way to this design are recorded in the following list.

- C1 of 36 pF, clock with tanh edges and an edge marker, chgtol 1e-13, no step-control probes:
  all five corners converted within 0.0234 to 0.1173 % FS in 725 to 783 CPU s, but V1 showed
  spikes at switching instants (integrator swing 336 mV at typ against 80 mV).
- C1 of 36 pF, chgtol 5e-14: typ, slow_hot and fast_hot converted (0.0296 to 0.0807 % FS, 820
  to 914 CPU s); fast_cold stopped at 383.5 us, slow_cold at 339.5 us and mismatch sample 2 at
  389.5 us. fast_hot swung 395 mV, 387 mV of it in the start-up transient, which led to C1 of
  54 pF (Design failures, section 1.12).
- C1 of 54 pF with a PULSE clock: typ, slow_cold, fast_hot and both mismatch samples converted
  (0.0002 to 0.17 % FS, 872 to 1004 CPU s); fast_cold stopped at 495.5 us and slow_hot at
  433.5 us.
- C1 of 54 pF, chgtol 5e-14, no probes, from ``.ci/run`` on a clean clone: typ, slow_cold,
  fast_cold, fast_hot and sample 1 converted within 0.0051 to 0.1702 % FS in 776 to 867 CPU s,
  with V1 swings up to 277.2 mV; slow_hot stopped at 443.5 us and sample 2 at 65.5 us. These
  runs show 13 (typ) and 61 (slow_cold) latch-output changes within 50 ns of the one before.
- Probes and chgtol 1e-13, before ota2's tail was doubled, with the working tree's runs side by
  side with eleven other simulations: all eight conversions (the five corners, slow_cold once
  more and both samples) converted within 0.0051 to 0.1641 % FS in 977 to 1088 CPU s, with V1
  swings of 87.9 mV at typ to 198.8 mV.
- Probes and chgtol 5e-13, the same circuit: fast_cold, fast_hot and slow_hot converted in 734
  to 746 CPU s, but typ stopped at 561.5 us, slow_cold at 501.5 us and sample 2 at 123.5 us,
  so the looser tolerance leaves other latches of the circuit unresolved.
- Probes and chgtol 1e-13 with ota2's tail doubled, on the schematic core with 60 fF on X and Y
  and 30 fF on each DAC gate line, from ``.ci/run`` on a clean clone: all seven conversions
  converted, typ 0.0113, slow_cold 0.0091, slow_hot 0.0314, fast_cold 0.0147, fast_hot 0.0300,
  sample 1 0.1661 and sample 2 0.0138 % FS, in 902 to 1003 CPU s (1004 to 1160 s in a second
  such run), with V1 swings up to 199.0 mV, latch margins of at least 486.4 ns and 46.56 uW at
  typ. No latch output changed twice within 50 ns.
- Probes and chgtol 1e-13 with the drawn core's extracted netlist in place of its schematic,
  from ``.ci/run`` on a clean clone: the conversions had used more than 27 CPU minutes each
  without reaching their first DVALID when the run was stopped, and slow_cold stopped at 43.5 us
  (Design failures, section 1.21).
- The same with the core's netlist reduced (fingers and folds merged, capacitor-only nets tied
  through 1 Gohm), from ``.ci/run`` on a clean clone: typ, slow_hot, fast_cold and fast_hot
  converted within 0.0221 to 0.0403 % FS in 1083 to 1126 CPU s, and slow_cold stopped at
  439.5 us; the run was stopped there.
- The same reduced netlist with a third probe, on the NAND latch's set pair, and 20 fF of route
  on X, Y and each DAC gate line beside it, the conversion bench alone at slow_cold: converted
  within 0.0049 % FS in 1100 CPU s (83,537 points), V1 swing 190.1 mV.
- The same in ``.ci/run`` on a clean clone, with CLK, TRIM and IBIAS still at their full
  levels during the supply ramp: all seven conversions converted, typ 0.0282, slow_cold 0.0049,
  slow_hot 0.0319, fast_cold 0.0260, fast_hot 0.0403, sample 1 0.0449 and sample 2 0.0843 % FS,
  in 1110 to 1205 CPU s (1110 to 1231 s in a second such run), with V1 swings of 190.1 mV at
  slow_cold and 198.0 and 201.3 mV in the samples, latch margins of at least 486.5 ns and
  46.50 uW at typ.
- Before the reset synchronizer, with RST_N reaching the logic's flip-flops directly and the
  first DVALID at 596.511 us, from ``.ci/run`` on a clean clone: typ 0.0282, slow_cold 0.0171,
  slow_hot 0.0319, fast_cold 0.0260, fast_hot 0.0403, sample 1 0.0449 and sample 2 0.0843 % FS,
  in 1209 to 1341 CPU s (83,470 to 91,359 time points), with V1 swings of 89.7 mV at typ to
  209.5 mV in sample 2, latch margins of at least 486.4 ns and 46.50 uW at typ for the
  transistor circuit alone.

2 Numerical settings
====================

The conversion deck sets reltol 1e-3, chgtol 1e-13, gear integration and event iteration limits
of 100, and restores trtol 7 with ``set xtrtol=7``. It also carries three step-control probes: an
ideal VCVS copies the StrongARM's differential output onto 300 pF, another the NAND latch's
output, and a third the NAND latch's set pair, which moves before the output does. The kit's PSP103 has no voltage limiting, so a Newton iterate that runs away inside a
regenerating latch reaches voltages where the model returns NaN, and ngspice retries from that
iterate until the step is too small (Design failures, section 1.16). The probes' charges make
the truncation-error control follow each regeneration, and their inputs draw no current, so
the circuit is the same with and without them. The following table compares the chosen
settings at typical with the reference settings, reltol 1e-4 and gear with the default charge
tolerance of 1e-14, on the same deck with its probes, before ota2's tail was doubled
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
   * - chosen
     - 8596
     - 0.0113
     - 87.9
     - 45.18
     - 999
     - 79,323
   * - reference
     - 8595
     - 0.0052
     - 88.2
     - 45.19
     - 3058
     - 299,590

The converted values differ by 1 LSB, 0.006 % FS, against the 0.05 % FS allowed between the two
settings, and the swing of V1 and the supply power agree within 0.3 mV and 0.01 uW. Neither run
took a step back after the logic had advanced, so d_cosim printed no time reversal. Both runs
were made in the working tree side by side with other simulations, which is why the chosen
run's CPU time is above the 948 s of the clean-clone run on the schematic core. Before the probes, the chosen settings
(chgtol 5e-14) gave DOUT 8600 against 8595 and a V1 swing of 104.6 mV against 88.2 mV, so part
of the swing and of the error was numerical.

The charge tolerance sets the least charge error that the step control allows on a capacitor,
and the kit's logic nodes of a few fF hold a few fC, so with the default each logic edge was
resolved to a few ps. With the probes in place, 1e-13 is the loosest tolerance that let every
conversion complete; 5e-13 saved a quarter of the CPU time but stopped three of eight runs.
In runs to 65.45 us of the deck that had stopped, chgtol 1e-13 with the StrongARM's probe took
about the same CPU time as chgtol 5e-14 without probes, and the latch's probe added about 10 %.

The following settings were tried and not taken:

- A clock with tanh edges and no breakpoint at its edges let ngspice step over the rising
  edge: at fast_cold the logic saw an edge 59 ns late. The rising edges now carry breakpoints
  from a separate source with no load.
- A PULSE clock puts breakpoints at its falling edges too, and each breakpoint restarts the step
  from a few ps, which cost about 19 time points a falling edge.
- A marker pulse of 1 ps edges, dac_bridge edges of 0.2 ns and a maximum step of 200 ns each
  gave more time points than the chosen deck in 40 us runs at typical.
- KLU in place of Sparse took the same CPU time in a run to 65.45 us. In runs to 60 us with a
  marker of one corner a period it gave the same time points in 7 % less CPU time.
- A marker with one corner a period, 0.5 ns after each rising edge, in place of the pulse's four
  corners, cut the time points by 24 % and the iterations by 15 % at typical with DOUT within 2 LSB,
  but five of twelve whole conversions with it stopped with a timestep too small, with trtol 7 or
  14 and with either form of probe (Design failures, section 1.25).
- A trtol of 14 cut the time points by a further 23 % and let a step of 0.73 ns across
  phase_gen's interlock through, after which Newton ran away.
- The probes as a VCCS of 1000 S into 1 mOhm beside their 300 pF, which has no branch current for
  Newton to settle, saved 10 % of the iterations with the present marker in a run to 60 us. It
  has not been run as a whole conversion with that marker.
- A probe on the product of the StrongARM's outputs, rather than their difference, cost more
  time points.

3 Runs of the first cut
=======================

The first cut had its flip-flops and phase decode at transistor level. Its runs of
``make check`` stopped with a timestep too small at 22.5 to 27 us at slow_cold, slow_hot and
fast_cold, and at 117 us at typ, and a run at fast_hot had not reached its first DVALID after
82 CPU minutes. Design failures, section 1.10, gives the cause.

4 Start-up between the corners
==============================

The start-up bench (``benches/startup.tcl``) runs the conversion's deck, with the same circuit,
logic, numerical settings and step-control probes and trim code 4 of the typical process, from
the supply ramp through reset release at 20.1 us to the 20th bit that the decimator takes, at
60.5 us. Every input follows the supply during the ramp. Reset release stays where the
conversion has it, because VCM1 is still settling then (0.50 V of its 0.58 V at 1.16 V and
60 C), and an earlier release would raise the swing that the bench judges. The bench prints the
largest swing of V1 from VCM1 after reset release, the counts of ones and of zeros among the
first 20 bits, the count of bridged logic outputs that differ from the logic's reset state at
reset release (Design failures, section 1.23) and the time reversals of d_cosim, and it fails on
any stop or error line of ngspice. With ``--copy-image`` it runs the logic from a copy of its
image in the run's folder, and with ``--comment`` it adds a comment line to the deck, changes
that once decided whether a run stopped. In CI the bench runs at 1.10, 1.16 and 1.30 V and at
-30, 0, 60 and 110 C.

The runs over the whole grid are listed in the following table. They come from ``signoff sim``
of a copy of the converter's configuration with the bench added twice, once as it is and once
with ``--copy-image``, at the typical process on the extracted core, two runs side by side. Both
runs gave
the same figures and time points at every point, and no point differed from the logic's reset
state or took a step back. CPU seconds are those of the ngspice process and vary with the load
of the machine.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 10 10 8 12 10

   * - Supply, V
     - Temperature, C
     - V1 swing, mV
     - Ones, zeros
     - Points
     - CPU s
     - Points, copied image
     - CPU s, copied image
   * - 1.10
     - -30
     - 124.8
     - 4, 16
     - 7,025
     - 147
     - 7,025
     - 89
   * - 1.10
     - 0
     - 85.8
     - 8, 12
     - 6,923
     - 142
     - 6,923
     - 94
   * - 1.10
     - 60
     - 79.3
     - 13, 7
     - 6,888
     - 131
     - 6,888
     - 81
   * - 1.10
     - 110
     - 89.7
     - 16, 4
     - 6,814
     - 103
     - 6,814
     - 89
   * - 1.16
     - -30
     - 129.1
     - 4, 16
     - 6,985
     - 149
     - 6,985
     - 85
   * - 1.16
     - 0
     - 87.4
     - 8, 12
     - 6,944
     - 146
     - 6,944
     - 95
   * - 1.16
     - 60
     - 81.8
     - 13, 7
     - 6,755
     - 127
     - 6,755
     - 78
   * - 1.16
     - 110
     - 93.4
     - 16, 4
     - 6,678
     - 100
     - 6,678
     - 88
   * - 1.26
     - -30
     - 137.6
     - 4, 16
     - 7,059
     - 151
     - 7,059
     - 118
   * - 1.26
     - 0
     - 93.5
     - 8, 12
     - 7,069
     - 141
     - 7,069
     - 107
   * - 1.26
     - 60
     - 107.3
     - 13, 7
     - 7,017
     - 126
     - 7,017
     - 105
   * - 1.26
     - 110
     - 100.4
     - 16, 4
     - 6,902
     - 81
     - 6,902
     - 102
   * - 1.30
     - -30
     - 141.3
     - 4, 16
     - 7,087
     - 152
     - 7,087
     - 128
   * - 1.30
     - 0
     - 96.2
     - 8, 12
     - 7,012
     - 130
     - 7,012
     - 102
   * - 1.30
     - 60
     - 110.4
     - 13, 7
     - 6,969
     - 130
     - 6,969
     - 101
   * - 1.30
     - 110
     - 103.4
     - 16, 4
     - 6,726
     - 76
     - 6,726
     - 99

At 1.16 V and 60 C the same deck with one more comment line gave the same figures and 6,755
time points in 83 CPU s. Before the malloc perturbation was set, the grid gave the same figures
and time points in 87 to 132 CPU s. Three of its points with the inputs at fixed levels during
the ramp gave the same bits and swings within 0.4 mV. None of these runs stopped, nor did 84
runs of the ramp alone to 8 us at fixed levels between 1.09 and 1.31 V and -35 and 120 C, and in
40 runs of the deck to 0.2 us with comment lines of different lengths every bridged output held
its reset level, with and without the perturbation.

The conversion at typical with the deck that follows the supply and sets the perturbation
(``signoff sim`` of the conversion bench alone, extracted core) gave trim code 4, 0.0282 % FS, a
V1 swing of 89.7 mV, a latch margin of 488 ns, 46.5 uW and its first DVALID at 596.51 us, the
figures of the run before the reset synchronizer in section 1, with 85,669 time points (85,595 in section 1) in 1553 CPU s.
