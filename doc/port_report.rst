===========
Port report
===========

solidbridge ports the resistor-bridge sensor of "A CMOS Resistor-Based Temperature Sensor with
a 10fJ·K2 Resolution FoM and 0.4°C (3σ) Inaccuracy from -55°C to 125°C after a 1-point Trim"
(ISSCC 2020, paper 3.6), called the 1.8 V design below, to the 1.2 V core supply of IHP SG13G2.
The principle is kept: a Wheatstone bridge of a positive-TC and a negative-TC resistor, read out
by a second-order continuous-time delta-sigma modulator with an FIR-DAC, whose DAC units return
to the bridge common mode when balance does not need them and share one array with Rn, a
switched-capacitor second stage that provides feedforward and FIR compensation, a 3-bit Rp trim,
a 2 MHz clock and a 500 kHz bitstream. The sections below list what changed and why.

Every solidbridge figure names its bench and corner and says whether it comes from the model,
a schematic or the extracted bridge core. Estimates are those of the solidbridge architecture,
section 7, and figures of the 1.8 V design are cited by section or figure of its paper.

1 Supply
========

The supply and what it costs are compared in the following table. The solidbridge figures come
from ``.ci/run`` on a clean clone of the code at commit 14789f7.

.. list-table::
   :header-rows: 1
   :widths: 22 26 30 22

   * - Quantity
     - 1.8 V design
     - solidbridge
     - Source of the solidbridge figure
   * - Supply
     - 1.8 V; supply sensitivity measured from 1.4 to 2 V (Fig. 3.6.6)
     - 1.2 V core, 1.08 to 1.32 V, one supply for the analog blocks and the logic
     - specification; signed off at 1.08 V (slow corners), 1.2 V (typ) and 1.32 V (fast
       corners)
   * - Supply power
     - 55 uW, of which 3 uA of the 30.5 uA is digital (Fig. 3.6.6 and the text beside
       Fig. 3.6.7)
     - 60.27 uW at typ, 13.78 uW of it in the logic. Above 80 uW at the fast corners
       (1.32 V), as listed in the solidbridge datasheet, section 7
     - conversion bench, typ, extracted core and OpenSTA on the routed logic
   * - Bridge current
     - 17 uA at room temperature (text beside Fig. 3.6.3)
     - 12.4 uA at typ
     - estimate, solidbridge architecture, section 3

At 1.08 V the first OTA has about 0.7 V less to stand on than at 1.8 V, and the NMOS switches
at the bridge common mode have only 0.69 V of gate drive. The bridge common mode (section 3),
the switch sizes (section 4) and the OTAs (section 5) follow from that.

2 Resistor types
================

The kit's resistors take the places of the 1.8 V design's resistors as in the following table.
The temperature coefficients and sheet resistances are the kit's typical values, and its
resistor corners move only the sheet resistances.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 28

   * - Element
     - 1.8 V design
     - solidbridge
     - Reason
   * - Rp (positive TC)
     - silicided resistor, 105 kOhm; silicided diffusion in a second variant (Fig. 3.6.1 and
       the text beside it)
     - rsil, +3100 ppm/K, 7.0 ohm/sq; Ru/2.9 (about 128 kOhm) at trim code 4, in folded
       strings of w 0.5 um with the X and Y strings interdigitated
     - rsil is the kit's positive-TC resistor
   * - Rn and DAC units (negative TC)
     - non-silicided n-poly, 370 kOhm units in one array of six, four of them switched
     - rhigh, -2300 ppm/K, 1360 ohm/sq; 370 kOhm units of w 2 um and about 1050 um2, in one
       common-centroid array of 18 units (2 x 5 for Rn, 2 x 4 for the DAC taps) and a dummy
     - rhigh is the kit's negative-TC resistor of high sheet resistance; the area sets its
       mismatch (5 % sheet mismatch, scaled by area) and flicker noise
   * - Rs, VDD to the bridge top
     - none described
     - rsil, 34.7 kOhm, in the drawn core beside Rp
     - sets the bridge common mode (section 3); the balance is a resistance ratio, so VT
       moves the bridge currents but not the converted value
   * - Rp trim
     - 3 bits, centres the range against process spread
     - 3 bits at the common-mode ends of Rp, 20 um NMOS switches, Rp = (0.84 + 0.04 code) Rp4
     - unchanged in purpose; at the common-mode ends an NMOS has 0.69 V of gate drive at
       slow_cold

The process corners of the kit move Ru/Rp by +10 % (res_wcs) and -13 % (res_bcs) with the same
temperature coefficients, so a corner is a ratio error that the trim code centres and the
one-point trim on ln x removes (solidbridge architecture, section 4).

3 Bridge common mode
====================

The 1.8 V design couples its first OTA to the bridge through capacitors and biases the OTA's
inputs through a duty-cycled resistor (Fig. 3.6.3), so the bridge's common mode does not bias
the OTA. solidbridge couples ota1 to the bridge directly, because it is not chopped, so the
virtual grounds X and Y are both the bridge common mode and the input common mode of ota1's PMOS
pair. The pair runs in weak inversion with about 0.45 V of VSG at slow_cold, and its tail needs
0.12 V of VDSAT and a margin, so the common mode must stay well below VDD/2. An rsil resistor Rs
from VDD to the bridge top puts VT near 0.64 VDD and the common mode, VT/2, near 0.32 VDD.

The two choices are compared at slow_cold (ss, 1.08 V, -40 C, resistors wcs) in the following
table. The simulated figures come from ``.ci/run`` on a clean clone of the code at commit
14789f7.

.. list-table::
   :header-rows: 1
   :widths: 24 24 30 22

   * - Quantity at slow_cold
     - Bridge across the supply
     - Bridge under Rs
     - Source
   * - Bridge common mode
     - VDD/2, 0.54 V
     - 0.3862 V (0.358 VDD)
     - switch_ron bench, slow_cold, extracted core (VT/2 from its switch and unit drops)
   * - ota1 tail VSD against its VDSAT
     - 90 mV against 120 mV
     - 289.8 mV against 114.6 mV
     - estimate, solidbridge architecture, section 5; ota1_dc bench, slow_cold, schematic
   * - Bridge common mode over temperature
     - 0.5 VDD
     - 0.36 VDD at -40 C, 0.32 VDD at 27 C, 0.27 VDD at 125 C
     - estimate, solidbridge architecture, section 4

The ota1_dc bench holds its inputs at 0.32 VDD less 0.055 % of VDD per kelvin above 27 C,
0.3854 V at slow_cold, within 1 mV of the extracted core's common mode above. The bridge now
sees about 0.64 VDD rather than the whole supply, which lowers its signal current in the same
ratio, and the resolution budget of the solidbridge architecture, section 7, is made with it.

4 Switch on-resistance at 1.08 V
================================

Every DAC unit and every Rn unit has an NMOS switch (W 4 um in two fingers, L 0.13 um) at the
bridge common mode, the Rn units through always-on dummies, so that Rn and the DAC units see the
same on-resistance. At 1.08 V the switches have 0.69 V of gate drive, and their on-resistance
does not follow rhigh over temperature, so each is held to a small share of a unit. The 1.8 V
design reports that the supply dependence of its switches' on-resistance sets most of its supply
sensitivity (text beside Fig. 3.6.4). The switch_ron bench biases the extracted core at its
operating point with X and Y at VT/2 and compares the drop across each switch with the drop
across its unit.

The figures at slow_cold are listed in the following table. They come from ``.ci/run`` on a
clean clone of the code at commit 14789f7, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - Gate drive of a DAC switch
     - 0.69 V (1.08 V on the gate, 0.386 V at the source)
     - switch_ron, slow_cold
   * - Worst switch (select_a1): drop across the switch and across its unit
     - 1.075 mV against 385.1 mV
     - switch_ron, slow_cold
   * - Worst switch as a share of a unit, converter's configuration
     - 0.2792 %
     - switch_ron, slow_cold
   * - The same in the drawn core's own configuration
     - 0.2793 %
     - core_switch_ron, slow_cold
   * - Select switches to Y, join switches
     - 0.2759 %, 0.2774 %
     - switch_ron, slow_cold
   * - Worst switch at the six crossed corners
     - 0.3868 % at ss_cold_bcs
     - crossed configuration, switch_ron
   * - Limit
     - 2 % of a unit
     - specification

The supply sensitivity of solidbridge has not been simulated.

5 OTA headroom
==============

The 1.8 V design's first integrator uses a single-stage current-reuse OTA, chopped, capacitively
coupled and linearized with tail resistors, with 80 dB of gain from 9 uA (text beside
Fig. 3.6.3). A current-reuse stage stacks an NMOS pair and a PMOS pair with a tail each, about
2 x 0.45 V of gate drive and 2 x 0.12 V of VDSAT at slow_cold, more than the 1.08 V supply.
solidbridge therefore uses the topologies in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Block
     - 1.8 V design
     - solidbridge
     - Reason
   * - First integrator OTA (ota1)
     - single stage, current reuse, chopped at 125 kHz, tail resistors, 9 uA
     - two-stage Miller, fully differential, 240/2.5 um PMOS pair in weak inversion, plain
       tail, continuous-time CMFB, cap_cmim Miller capacitors, 18 uA (estimate)
     - the input pair and tail sit above the bridge common mode, and the second stage swings
       about VDD/2 whatever the input common mode; chopping and tail resistors are left for a
       later version
   * - First integrating capacitor C1
     - 27 pF MIM (text beside Fig. 3.6.7)
     - cap_cmim, 54 pF per side (54.01 pF at typ in the model bench)
     - keeps the start-up swing of V1 inside its budget at fast_hot (Design failures, section
       1.12)
   * - Second stage OTA (ota2)
     - current reuse, 80 dB, 1 uA
     - single stage, PMOS input, long-channel NMOS mirror loads, 2 IB in the tail
     - the first integrator's gain divides ota2's low gain (Design failures, section 1.6)
   * - Decimator
     - off chip
     - sinc2 on chip, programmable length
     - the IP delivers a code

The headroom of the OTAs at slow_cold is listed in the following table against the estimates of
the solidbridge architecture, section 7. The simulated figures come from ``.ci/run`` on a clean
clone of the code at commit 14789f7. The ota1 benches run the schematic of ota1 with C1 and the
bridge's Thevenin source at the bridge common mode, and the conversion runs the whole circuit on
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 24 18 28 12 18

   * - Figure at slow_cold
     - Estimate
     - Simulated
     - Bar
     - Run
   * - ota1 input pair, VDS - VDSAT
     - 0.44 V against 0.1 V
     - 437.4 mV against 83.4 mV, 354.0 mV; 352.2 to 355.3 mV over 40 samples
     - 50 mV
     - ota1_dc, schematic
   * - ota1 tail, VDS - VDSAT
     - 0.24 V against 0.12 V
     - 289.8 mV against 114.6 mV, 175.2 mV; 173.5 to 177.3 mV over 40 samples
     - 50 mV
     - ota1_dc, schematic
   * - Least of pair and tail, both slow corners, 40 samples each
     -
     - 145.9 mV (the pair at slow_hot, sample 33)
     - 50 mV
     - ota1_dc, schematic
   * - The same with RST_N low
     -
     - 175.2 mV
     - 50 mV
     - ota1_dc, schematic
   * - ota1 DC gain
     -
     - 70.9 dB (70.9 to 71.0 dB over 40 samples); least 64.7 dB at slow_hot, sample 2
     - 50 dB
     - ota1_dc, schematic
   * - ota1 output common mode from its target
     -
     - 5.9 mV; greatest 13.5 mV at slow_cold, sample 34
     - 100 mV
     - ota1_dc, schematic
   * - ota1 output swing about its common mode
     - 0.3 V needed of 0.39 V
     - 195.6 mV largest excursion of V1 from VCM1 (209.4 mV in mismatch sample 2); greatest
       210.9 mV at fast_cold
     - 300 mV
     - conversion, extracted core
   * - ota1 integrator loop phase margin
     -
     - 70.6 deg; least 50.4 deg at fast_hot
     - 45 deg
     - ota1_loop, schematic
   * - ota1 CMFB loop phase margin
     -
     - 82.9 deg; least 66.2 deg at fast_hot
     - 45 deg
     - ota1_loop, schematic
   * - ota2 tail VSD, input at VDD/3
     - 0.27 V
     - not simulated
     - 50 mV
     -
   * - ota2 integrator loop phase margin
     -
     - 84.2 deg; least 77.5 deg at fast_hot
     - 45 deg
     - ota2_loop, schematic

At slow_cold the tail of ota1 is the device nearest its edge, and at slow_hot the input pair,
whose VDSAT rises to 139 mV in the samples while the bridge common mode falls. Each keeps about
three times the 50 mV bar or more. No bench prints the operating point of ota2's tail, so its headroom stands as the
estimate.

6 What the port gives up
========================

The figures in the following table differ most from the 1.8 V design. The solidbridge figures
come from ``.ci/run`` on a clean clone of the code at commit 14789f7, and the 1.8 V design's are
measured on silicon (Fig. 3.6.6).

.. list-table::
   :header-rows: 1
   :widths: 22 28 30 20

   * - Figure
     - 1.8 V design
     - solidbridge
     - Source of the solidbridge figure
   * - Resolution
     - 0.15 to 0.16 mK rms in 8 ms
     - 2.83 mK rms in 10 ms, ota1 97.5 % of the noise in band
     - resolution bench, typ, model with the .noise density of the extracted core and the ota1
       schematic, an estimate
   * - Error after a one-point trim
     - 0.4 to 0.6 C (3 sigma) from -55 to 125 C over 40 sensors
     - at most 0.553 C from -40 to 125 C over 20 mismatch samples
     - model bench, typ samples, model

The unchopped ota1 sets both: its flicker noise dominates the resolution, and its offset
reaches the converted value as an additive error that the offset trim on ln x does not cancel.
