===============
Crossed corners
===============

The converter is signed off at five locked corners, which pair slow transistors with 1.08 V
and worst-case passives, and fast transistors with 1.32 V and best-case passives. The
specification's ranges of supply, temperature and process also allow the crossings recorded
here. Each block's shortest bench was run once at each of them, on the schematics and, for the
switch row, on the drawn core's extracted netlist. The rows that
judge these runs are the project's own, not the specification's.

1 Corners
=========

The six crossed corners are listed in the following table. The bias current follows the
process as in the locked corners, and one setting holds for the resistors, the capacitors and
the HBT models together.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 14 12

   * - Corner
     - Process
     - VDD, V
     - Temp, C
     - Passives
     - IBIAS, uA
   * - ss_cold_hv
     - ss
     - 1.32
     - -40
     - wcs
     - 0.9
   * - ff_hot_lv
     - ff
     - 1.08
     - 125
     - bcs
     - 1.1
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 0.9
   * - ss_hot_bcs
     - ss
     - 1.08
     - 125
     - bcs
     - 0.9
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - 1.1
   * - ff_hot_wcs
     - ff
     - 1.32
     - 125
     - wcs
     - 1.1

2 Runs
======

The corners, benches and rows are defined in ``signoff/crossed.toml``, which ``make check``
runs with the other configurations, so every crossed case stands as a row. The file carries
its own kind, kit and corners and does not include the locked limits, because every locked
row without a corner list would then hold at the crossed corners too, the conversion and model
rows among them. Its rows copy the bars of the rows that judge these benches and hold them at
every crossed corner, without mismatch samples. The bench decks, post-processing scripts and
leaf netlists are those of the converter's configuration. The first OTA's bench lists its two
output common-mode figures as printed in mV, because they fall below 2 mV at fast and hot
corners and signoff would otherwise take them for volts.

``make crossed`` runs the same 42 simulations one at a time, one ngspice process on one thread,
with a command of this form, and tees each output into ``build/crossed/BENCH.CORNER.log``:

.. code-block:: sh

   signoff sim signoff/crossed.toml BENCH --corner CORNER --samples 0 -j 1 \
       --out build/crossed/BENCH.CORNER

The set takes about 8 minutes on one core. The conversion bench was not run at these corners.
Every figure below is a schematic figure, except the switch row's, which simulates the drawn
core's extracted netlist as the converter's configuration does.

3 Results
=========

The figures that rows judge are listed in the following table against their bars. They come
from the crossed configuration's ``signoff run`` in ``.ci/run`` on a clean clone of the final
design, each from ``build/signoff/crossed/spec/BENCH/CORNER``. The earlier run of ``make
crossed``, before the timing bench's nodesets for fir_dac and with the core on its schematic,
gave the same figures except a phase gap of 2.750 ns at ss_cold_bcs and switch figures of 0.0653
to 0.3886 %. Every one meets its bar.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 9 9

   * - Figure
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
     - ff_hot_wcs
   * - ``ota1_dc.gain_db``
     - at least 50 dB
     - 72.058
     - 61.563
     - 70.005
     - 63.264
     - 72.001
     - 63.812
   * - ``ota1_dc.ocm_error_mv``
     - at most 100 mV
     - 5.5452
     - 1.8148
     - 5.8986
     - 3.6626
     - 3.8648
     - 1.4638
   * - ``ota1_dc.saturation_mv``
     - at least 50 mV
     - 329.23
     - 116
     - 175.22
     - 147.81
     - 412.45
     - 182.18
   * - ``ota1_dc.reset_ocm_error_mv``
     - at most 100 mV
     - 5.5452
     - 1.8148
     - 5.8986
     - 3.6626
     - 3.8648
     - 1.4638
   * - ``ota1_dc.reset_saturation_mv``
     - at least 50 mV
     - 329.23
     - 116
     - 175.22
     - 147.81
     - 412.45
     - 182.18
   * - ``ota1_loop.pm_deg``
     - at least 45 deg
     - 69.483
     - 50.558
     - 85.334
     - 48.906
     - 51.768
     - 82.386
   * - ``ota1_loop.cm_pm_deg``
     - at least 45 deg
     - 82.533
     - 65.985
     - 71.431
     - 64.14
     - 86.953
     - 72.135
   * - ``ota2_loop.pm_deg``
     - at least 45 deg
     - 80.862
     - 78.344
     - 82.824
     - 79.186
     - 79.952
     - 78.609
   * - ``sc_step.step_error_pct``
     - at most 1.0 %
     - 0.1544
     - 0.1992
     - 0.4244
     - 0.202
     - 0.2068
     - 0.7344
   * - ``sc_step.sum_error_pct``
     - at most 2.0 %
     - 0.616341
     - 0.490867
     - 0.49484
     - 0.494274
     - 0.614763
     - 0.739251
   * - ``comparator.resolve_ns``
     - at most 50 ns
     - 0.95523
     - 0.8665
     - 2.0798
     - 1.5534
     - 0.60276
     - 0.59218
   * - ``comparator.decision_errors``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``timing.phase_gap_ns``
     - at least 0.5 ns
     - 1.75
     - 2.792
     - 2.751
     - 3.953
     - 1.419
     - 2.141
   * - ``timing.phase_gap_wire2_ns``
     - at least 0.5 ns
     - 1.752
     - 2.777
     - 2.773
     - 3.957
     - 1.412
     - 2.127
   * - ``timing.bbm_gap_ns``
     - at least 0.2 ns
     - 1.142
     - 1.789
     - 1.819
     - 2.563
     - 0.917
     - 1.368
   * - ``timing.bbm_gap_wire2_ns``
     - at least 0.2 ns
     - 1.205
     - 1.857
     - 1.93
     - 2.678
     - 0.956
     - 1.417
   * - ``timing.sequence_errors``
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``switch_ron.ron_pct``, extracted core
     - at most 2.0 %
     - 0.0990
     - 0.1799
     - 0.3868
     - 0.2561
     - 0.0652
     - 0.0805

The bench figures that no row judges are listed in the following table, from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 9 9 9

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
     - ff_hot_wcs
   * - ``ota2_loop.output_offset_mv``
     - -0.50984
     - -67.123
     - 0.16538
     - -54.737
     - -3.0574
     - -83.528
   * - ``ota2_loop.ugf_mhz``
     - 1.4826
     - 1.2844
     - 1.7081
     - 1.0986
     - 1.7255
     - 1.1194
   * - ``ota2_loop.gain_100k_db``
     - 24.365
     - 23.493
     - 25.787
     - 22.054
     - 25.772
     - 22.117
   * - ``sc_step.step_gain``
     - 0.998456
     - 0.998008
     - 1.00424
     - 1.00202
     - 0.997932
     - 0.992656
   * - ``sc_step.step_offset_mv``
     - 0.371
     - 0.5279
     - 0.3578
     - 0.8153
     - 0.1076
     - 0.5534
   * - ``comparator.current_ua``
     - 0.036217
     - 0.11306
     - 0.021391
     - 0.033923
     - 0.059379
     - 0.15087
   * - ``timing.phase_width_ns``
     - 497.91
     - 496.84
     - 496.68
     - 495.46
     - 498.35
     - 497.58

The timing and comparator benches contain no kit passive, so their figures at the corners with
crossed passives equal those at the locked corners of the same process and temperature. The
least first-integrator phase margin, 48.9 deg at ss_hot_bcs, lies below the 50.4 deg at
fast_hot among the locked corners. The second integrator's output offset in its loop bench
reaches -83.7 mV at ff_hot_wcs, which the bench puts down to switch leakage at 125 C across
its 100 MOhm servo, inside the bench's own 150 mV guard.

4 Failures and their fixes
==========================

The first run of this set gave two failures, both now fixed in the design and the bench.

The second integrator's step missed its 1 % bar at ff_hot_wcs (1.3538 %, step gain 0.98646).
The same bench at the locked slow_hot corner, which the row's corner list then left out, gave
1.9994 % with a sum error of 1.97 %. The error was incomplete settling in P1, not a capacitor
ratio. Lengthening ota2's input pair to 4 um made it worse (5.25 % at slow_hot, unity-gain
frequency 0.49 MHz), and doubling ota2's tail current to 2 IB brought slow_hot to 0.44 % and
ff_hot_wcs to 0.73 %, with 78 to 83 deg of phase margin in its loop bench. The second integrator's rows now hold at
every locked corner as well (Design failures, section 1.18).

The timing bench found no operating point at ss_cold_hv. The ring of gated stages in
phase_gen has one state under reset, but Newton missed it at ss, -40 C and 1.32 V, and every
phase_gen node went NaN. The bench now gives a nodeset for the stage that closes the ring, and
the run at ss_cold_hv meets every timing row (Design failures, section 1.19).
