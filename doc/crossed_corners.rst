===============
Crossed corners
===============

The converter is signed off at five locked corners, which pair slow transistors with 1.08 V
and worst-case passives, and fast transistors with 1.32 V and best-case passives. The
specification's ranges of supply, temperature and process also allow the crossings recorded
here. Each block's shortest bench was run once at each of them on the schematics. The rows that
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

The corners and benches are defined in ``signoff/crossed.toml``. It carries its own kind, kit
and corners, and it does not include the locked limits. Every locked row without a corner
list would otherwise hold at the crossed corners too, the conversion and model rows among
them, and an included row cannot be narrowed. Its rows copy the bars of the rows that judge
these benches and hold them at every crossed corner, without mismatch samples. The bench
decks, post-processing scripts and leaf netlists are those of the converter's configuration,
unchanged. The first OTA's bench lists its two output common-mode figures as printed in mV,
because they fall below 2 mV at fast and hot corners and signoff would otherwise take them for
volts.

Each bench was run alone at each corner, one ngspice process on one thread, with a command of
this form:

.. code-block:: sh

   signoff sim signoff/crossed.toml BENCH --corner CORNER --samples 0 -j 1 \
       --out build/crossed/BENCH.CORNER

``make crossed`` runs the same 42 simulations in turn and tees each output into
``build/crossed/BENCH.CORNER.log``. The set took 8 min 20 s on one core. It was run twice,
bench by bench and then through the make target, and the two sets of logs are identical. An
earlier run of the first OTA's bench, made before its common-mode figures were listed as
printed in mV, left those two rows unmeasured at ff_hot_lv and ff_hot_wcs. The conversion
bench was not run at these corners. Every figure below is a schematic figure.

3 Results
=========

The figures that rows judge are listed in the following table against their bars. Each figure
of bench BENCH at corner CORNER comes from the run ``build/crossed/BENCH.CORNER``. Note that in
the converter's own configuration several of these rows stand at some locked corners only.
The first OTA's DC rows are held at the slow corners with 40 mismatch samples, the
switched-capacitor and comparator rows at typ, slow_cold and fast_hot, the switch row at
slow_cold on the extracted core, and the wire-load rows at fast_cold.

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
     - 81.13
     - 78.826
     - 81.887
     - 79.81
     - 80.202
     - 79.625
   * - ``sc_step.step_error_pct``
     - at most 1.0 %
     - 0.0502
     - 0.5898
     - 0.5646
     - 0.4824
     - 0.1274
     - 1.3538 (missed)
   * - ``sc_step.sum_error_pct``
     - at most 2.0 %
     - 0.61632
     - 0.69364
     - 0.49535
     - 0.5741
     - 0.6142
     - 1.353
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
     - did not run
     - 2.792
     - 2.75
     - 3.954
     - 1.419
     - 2.141
   * - ``timing.phase_gap_wire2_ns``
     - at least 0.5 ns
     - did not run
     - 2.777
     - 2.773
     - 3.957
     - 1.412
     - 2.127
   * - ``timing.bbm_gap_ns``
     - at least 0.2 ns
     - did not run
     - 1.789
     - 1.819
     - 2.563
     - 0.917
     - 1.368
   * - ``timing.bbm_gap_wire2_ns``
     - at least 0.2 ns
     - did not run
     - 1.857
     - 1.93
     - 2.678
     - 0.956
     - 1.417
   * - ``timing.sequence_errors``
     - at most 0
     - did not run
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``switch_ron.ron_pct``
     - at most 2.0 %
     - 0.0993
     - 0.1803
     - 0.3886
     - 0.257
     - 0.0653
     - 0.0807

The bench figures that no row judges are listed in the following table, from the same runs.
The raw measures that feed them (such as ``t2``, ``d1`` and ``vc1``) are left out.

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
     - -0.66701
     - -67.435
     - -0.090616
     - -55.357
     - -2.9539
     - -83.683
   * - ``ota2_loop.ugf_mhz``
     - 0.90386
     - 0.77543
     - 1.044
     - 0.65497
     - 1.0643
     - 0.66874
   * - ``ota2_loop.gain_100k_db``
     - 19.871
     - 18.892
     - 21.326
     - 17.267
     - 21.416
     - 17.363
   * - ``sc_step.step_gain``
     - 1.0005
     - 0.9941
     - 1.0056
     - 0.99518
     - 0.99873
     - 0.98646
   * - ``sc_step.step_offset_mv``
     - 1.3534
     - 1.5675
     - 1.2981
     - 1.8954
     - 0.94785
     - 1.6738
   * - ``sc_step.feedforward_gain``
     - 0.23822
     - 0.23814
     - 0.2382
     - 0.23809
     - 0.23822
     - 0.23817
   * - ``sc_step.ratio_a``
     - 0.22009
     - 0.21847
     - 0.22098
     - 0.21874
     - 0.2197
     - 0.21702
   * - ``sc_step.ratio_g1``
     - 0.066801
     - 0.066988
     - 0.066991
     - 0.066992
     - 0.066802
     - 0.066798
   * - ``sc_step.ratio_g2``
     - 0.05441
     - 0.054588
     - 0.054591
     - 0.054591
     - 0.05441
     - 0.054407
   * - ``sc_step.ratio_g3``
     - 0.03465
     - 0.034807
     - 0.034809
     - 0.034808
     - 0.034651
     - 0.034648
   * - ``sc_step.ratio_g4``
     - 0.0079507
     - 0.008039
     - 0.0080396
     - 0.0080392
     - 0.0079509
     - 0.0079502
   * - ``comparator.current_ua``
     - 0.036217
     - 0.11306
     - 0.021391
     - 0.033923
     - 0.059379
     - 0.15087
   * - ``timing.phase_width_ns``
     - did not run
     - 496.84
     - 496.68
     - 495.46
     - 498.35
     - 497.58


The timing and comparator benches contain no kit passive. Their figures at ss_cold_bcs,
ss_hot_bcs, ff_cold_wcs and ff_hot_wcs therefore equal those at slow_cold, slow_hot, fast_cold
and fast_hot in the converter's sign-off run (``build/signoff/solidbridge``), wherever that run
has the bench at that corner. The least first-integrator phase margin,
48.9 deg at ss_hot_bcs, lies below the 50.4 deg at fast_hot in the converter's sign-off run
(``build/signoff/solidbridge``). The second integrator's output offset in its loop bench
reaches -83.7 mV at ff_hot_wcs. The bench puts this down to switch leakage at 125 C across its
100 MOhm servo, and the offset stays inside the bench's own 150 mV guard.

4 Failures
==========

4.1 Integrator step at ff_hot_wcs
---------------------------------

The second integrator's step misses its bar at ff_hot_wcs, where signoff printed the
following line:

.. code-block:: text

   row sc_step_gain, missed on the schematic: 1.3538 % (at most 1) at ff_hot_wcs

The step gain is 0.986462 there. The passive-sum error of the same run, 1.35299 %, stays
within its 2 % bar. The step gain falls with temperature and with worst-case capacitors. At ss
with best-case passives it moves from 1.00565 at -40 C to 0.995176 at 125 C. At ss and -40 C
it moves from 1.00565 with best-case passives to 0.999058 with worst-case ones, the latter at
slow_cold in the converter's sign-off run. The locked corners pair worst-case
capacitors with cold and best-case ones with hot, so the two shifts partly cancel there, and
the crossing adds them.

The same bench at the locked slow_hot corner (ss, 1.08 V, 125 C, worst-case passives), which
the row's corner list leaves out, gives a step error of 1.9994 % (step gain 0.980006) and a
sum error of 1.97457 %. That run was made from the converter's own configuration into
``build/crossed/probes/sc_step.slow_hot``.

The integrator settles within its phase at ff_hot_wcs. In a copy of the run's deck with extra
measures (``build/crossed/probes/sc_step_settling``), V2 reads 0.460247, 0.460015 and
0.460234 V at 4.86, 4.91 and 4.96 us of the second cycle's P1, so the shortfall is static. The
kit scales the MIM area and perimeter capacitance by the same factor in its capacitor corners,
so the drawn ratio of Cs to C2 does not move. Charge that does not scale with the capacitors
remains as a cause. The switch junctions on the plate of Cs (about 1.5 fF, which Cs is drawn
short to absorb) account for about 0.3 % between best-case and worst-case capacitors on the
drawn values. The rest of the capacitor shift and the temperature shift were not traced to a
device. The second amplifier's loop gain at 100 kHz falls from 21.3 dB at ss_cold_bcs to
17.3 dB at ss_hot_bcs, which points at its DC gain at 125 C, but that gain was not measured.

4.2 Timing bench at ss_cold_hv
------------------------------

The timing bench gives no figure at ss_cold_hv, because ngspice finds no operating point. The
run's log shows the following lines, and every node of the phase generator is nan at the
stop:

.. code-block:: text

   Warning: Dynamic gmin stepping failed
   Warning: True gmin stepping failed
   Warning: source stepping failed
   Note: Transient op started
   Error: Transient op failed, timestep too small
   Error: The operating point could not be simulated successfully.

The trouble lies in the operating point of the phase generator. Its three gated stages form a
ring closed through the BUSY feedback. At time zero the enables set every node (E0_N low, the
others high), but Newton iteration does not find that state at ss, -40 C and the high supply.
The same bench in the converter's sign-off run (``build/signoff/solidbridge``) also fails gmin
and source stepping at slow_cold, where the transient operating point still succeeds. The
probes below are under ``build/crossed/probes``.

- At ss_cold_hv the bench runs with ``--at vdd=1.2`` (phase gap 2.138 ns), ``--at vdd=1.26``
  (1.923 ns) and ``--at temp=-20`` (1.881 ns), and every row holds. With ``--at vdd=1.30`` it
  fails in the same way.
- The options ``reltol=1e-4`` alone, no options at all, and gear with ``itl1=1000
  gminsteps=100 srcsteps=100`` all fail in the same way at ss_cold_hv.
- The phase generator alone, with its enables at their levels at time zero, gives nan at every
  node at 1.32 V. With a node set on its EV stage (``busy_ev`` and ``ev`` low, ``evb`` high)
  it converges at once.
- An inverter, a NOR gate in each of its four input states and the slow stage each converge
  alone at the same corner.

The gaps move smoothly with supply and temperature near the corner, so there is no sign that
the phase generator stops working there, but its timing at ss_cold_hv is unmeasured. The
conversion bench contains the same phase generator, and whether its operating point meets
the same trouble at this corner is not known.

5 Not run
=========

The following were not run at the crossed corners:

- The conversion bench, which takes about 15 min a corner.
- Mismatch samples. Every run is nominal with fixed seeds.
- The switch on-resistance on the extracted core. The crossed configuration gives the core no
  layout, so the switch figures above come from its schematic.
- The timing bench at ss_cold_hv, which stops at its operating point (section 4.2).
