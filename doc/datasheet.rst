=====================
solidbridge datasheet
=====================

Resistor-bridge temperature-to-digital converter for the 1.2 V core of IHP SG13G2

1 Description
=============

solidbridge is hard IP that converts die temperature to a digital code from a microcontroller's
1.2 V core supply (1.08 to 1.32 V) over -40 to 125 C. A Wheatstone bridge of rsil resistors
(Rp, positive TC) and rhigh resistors (Rn, negative TC) is read out by a second-order
continuous-time delta-sigma modulator with a 4-tap FIR-DAC. The DAC units are rhigh units from
the same array as Rn and are embedded in the bridge. A unit that balance does not need is joined
to its partner at the bridge common mode, so it neither loads Rp nor draws current from the
virtual grounds. The bitstream density is a ratio of rsil to rhigh, and an on-chip sinc2
decimator delivers it as DOUT. Temperature is read from DOUT through a fixed characteristic and
one offset trim at 27 C.

The signal path is shown below.

::

           VDD
            |
            Rs (rsil)
            |
      VT ---+-------------+
            |             |
            Rp (rsil)     Rn (rhigh)      DAC taps 1 to 4: one rhigh unit from VT and one
            |             |               to VSS each, switched to X and Y, or joined to
            X             Y               each other at VT/2
            |             |
            Rn (rhigh)    Rp (rsil)
            |             |
     VSS ---+-------------+

     X, Y --> ota1 + C1 --> V1 --> SC integrator (ota2), feedforward, FIR compensation
          --> StrongARM comparator --> latch --> FIR delay line b1 to b4 --> DAC taps
                                                      |
                                                      BS --> sinc2 decimator --> DOUT, DVALID

     CLK 2 MHz --> phases P0 to P3 of 500 ns --> one bit every 2 us

2 Pins
======

The pins of the IP are listed in the following table. Logic inputs and outputs are CMOS levels
at the supply, from VSS to VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Direction
     - Range
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of the analog blocks and the logic
   * - VSS
     - supply
     - 0 V
     - Ground
   * - CLK
     - input
     - VSS to VDD
     - Clock, 2 MHz, 50 % duty
   * - RST_N
     - input
     - VSS to VDD
     - Reset, active low, asserted asynchronously (section 4)
   * - IBIAS
     - input
     - 0.9 to 1.1 uA, 1.0 uA nominal
     - Bias current sunk into the IP, into a diode-connected NMOS to VSS
   * - TRIM[2:0]
     - input
     - VSS to VDD
     - Rp range trim, static; code 4 nominal (section 3.3)
   * - LEN[11:0]
     - input
     - VSS to VDD
     - Decimator half length R
   * - BS
     - output
     - VSS to VDD
     - Bitstream, one bit every 2 us
   * - DOUT[23:0]
     - output
     - VSS to VDD
     - sinc2 result, full scale R^2
   * - DVALID
     - output
     - VSS to VDD
     - High for one bitstream cycle (2 us) when DOUT holds a new result of a full window

3 Operation
===========

3.1 Conversion
--------------

CLK is divided into four phases of 500 ns, so the modulator makes one bit every 2 us. The
decimator sums the bitstream with triangular weights over a window of 2R bits, where R is the
value on LEN, and gives a new result every R bits. A window of ones gives R^2, so the bitstream
density is

::

    mu = DOUT / R^2

The settings of LEN in use are given in the following table. LEN must be 2 to 4095, and DOUT
holds up to 4095^2 in its 24 bits.

.. list-table::
   :header-rows: 1
   :widths: 14 24 24 38

   * - LEN (R)
     - Window
     - New result every
     - Use
   * - 128
     - 256 bits, 512 us
     - 256 us
     - Fast reading; the conversion rows of section 5
   * - 2500
     - 5000 bits, 10 ms
     - 5 ms
     - The characteristic, the trim and the resolution row

A change of LEN clears the decimator, and DVALID stays low until two comb outputs of the new
length have passed, so every flagged DOUT covers a whole window of the current length.

3.2 Reading temperature
-----------------------

The bridge balances at mu = (5 - x) / 4, where x is the ratio of an rhigh unit to Rp, so
temperature is read from

::

    x = 5 - 4 mu
    T = P(ln x) = c0 + c1 ln x + c2 (ln x)^2 + ...

The order and coefficients of P are in ``model/characteristic.txt``. They are fitted at typical
from the model's results at LEN 2500 over 13 temperatures from -40 to 125 C, as the polynomial
of lowest order that stays within 0.05 C of them, and the file states its largest fit error.

3.3 Trim
--------

Two trims are made at 27 C, in this order.

1. TRIM[2:0] is set to the code whose converted value lies nearest mu = 0.525. It only centres
   the range of mu over temperature and stays static afterwards.
2. With that code and LEN 2500, one conversion at a known 27 C gives ln x. The offset d is chosen
   so that P(ln x + d) = 27 C, where P is the characteristic above, and every later reading is
   P(ln x + d).

A process corner of the resistors multiplies x by a constant, which d removes at every
temperature. What remains after the trim is additive error in mu, such as the offset of ota1, and the
curves of section 8 show it.

4 Start-up and reset
====================

RST_N low shorts V1P to V1M, X to Y and the second integrator's capacitor, presets the FIR delay
line to 1010 and clears the decimator. The logic's reset is asserted asynchronously. The analog
resets follow RST_N directly, in both directions, while the logic leaves reset through a
two-flip-flop synchronizer on CLK. The first active edge of the logic (t1) is therefore the
third CLK rise after RST_N rises, or the fourth if the first flip-flop of the synchronizer
resolves late. From t1 the sequence is as in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - First active CLK edge of the logic, phase 1 begins
     - t1, 1.0 to 1.5 us after RST_N rises, or up to 2.0 us if the first flip-flop resolves
       late
   * - First shift of the FIR delay line
     - t1 + 1.5 us
   * - First bit taken by the decimator
     - t1 + 2 us
   * - Settling bits, not used
     - bits 1 to 32
   * - First DVALID, after two comb outputs
     - t1 + 2 us x (32 + 2R), with the window of bits 33 to 32 + 2R

With LEN 128 the first DVALID comes 288 bitstream cycles, 576 us, after t1, which is 577.0 to
577.5 us after RST_N rises, or up to 578.0 us if the first flip-flop of the synchronizer resolves
late. Each later result follows R bitstream cycles (256 us) after the one before.

At power-up RST_N must be held low until VDD is within its range, with CLK running and IBIAS
flowing. The benches ramp the supply over 10 us with every input following it and release RST_N
at 20.1 us, so that VCM1, the first integrator's common-mode reference, is settling and not
ramping at release. It settles within the 32 bits that the decimator leaves out. An earlier
release has not been simulated.

The start-up checks are listed in the following table. Figures in this table come from
``.ci/run`` on a clean clone of the code at commit 14789f7, from the start-up bench (the
conversion's deck from the supply ramp to the 20th bit taken, typical process, extracted core)
at 1.10, 1.16 and 1.30 V and -30, 0, 60 and 110 C.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Check
     - Worst
     - Bar
     - Where
   * - Largest excursion of V1 from its common mode after release
     - 152.0 mV
     - 300 mV
     - 1.30 V, -30 C
   * - Ones among the first 20 bits
     - 4
     - at least 1
     - -30 C
   * - Zeros among the first 20 bits
     - 4
     - at least 1
     - 110 C
   * - Bridged logic outputs off their reset level at release
     - 0
     - 0
     - every point

In the conversion bench of the same run, RST_N rises at 20.1 us, the third CLK rise after it
(t1) is at 21.5 us, and the first DVALID comes at 597.5 us, 577.4 us after RST_N rises, at every
corner and in both mismatch samples.

5 Electrical characteristics
============================

Every row of the specification is listed in the following table with its conditions, its least,
typical and greatest figure, and the bench and netlist that gave it. Typical is the figure at typ
(1.2 V, 27 C, typical process and passives), and a dash marks a row that is not simulated
there. Corners are typ, slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs, IBIAS
0.9 uA), slow_hot (the same at 125 C), fast_cold (ff, 1.32 V, -40 C, bcs, 1.1 uA) and fast_hot
(the same at 125 C). Figures in this section come from ``.ci/run`` on a clean clone of the code
at commit 14789f7, and the place of the least and greatest figure is named where it is not
typ. "Extracted core" means the whole converter at transistor level with the drawn bridge
core's extracted netlist, the other blocks from their schematics with estimated wire loads, and
the logic event-driven.

.. list-table::
   :header-rows: 1
   :widths: 22 24 10 8 14 10 12

   * - Parameter
     - Conditions
     - Least
     - Typ
     - Greatest
     - Limit
     - Source
   * - Conversion error against the DC balance
     - LEN 128, typ, untrimmed, offset included
     - 0.0221 % FS
     - 0.0221 % FS
     - 0.0221 % FS
     - at most 0.3 % FS
     - conversion, extracted core
   * - Conversion error against the DC balance
     - LEN 128, five corners
     - 0.0171 % FS (slow_cold)
     - 0.0221 % FS
     - 0.0464 % FS (fast_hot)
     - at most 1 % FS
     - conversion, extracted core
   * - Conversion error, mismatch
     - LEN 128, slow_cold, two fixed seeds
     - 0.0449 % FS (sample 1)
     - –
     - 0.0782 % FS (sample 2)
     - at most 1 % FS
     - conversion, extracted core
   * - Model against transistors, converted value
     - LEN 128, five corners
     - 0.0183 % FS
     - 0.0183 % FS
     - 0.0427 % FS (fast_hot)
     - at most 0.2 % FS
     - conversion, model and extracted core
   * - ota1 DC gain
     - slow, 1.08 V, -40 and 125 C, 40 mismatch samples each, inputs at the bridge common mode
     - 64.7 dB (slow_hot, sample 2)
     - –
     - 71.0 dB (slow_cold, sample 6)
     - at least 50 dB
     - ota1_dc, schematic
   * - ota1 output common mode from its target
     - as above
     - 0.26 mV (slow_hot, sample 21)
     - –
     - 13.5 mV (slow_cold, sample 34)
     - at most 100 mV
     - ota1_dc, schematic
   * - ota1 input pair and tail, least VDS - VDSAT
     - as above
     - 145.9 mV (slow_hot, sample 33)
     - –
     - 177.3 mV (slow_cold, sample 36)
     - at least 50 mV
     - ota1_dc, schematic
   * - ota1 integrator loop phase margin
     - five corners, bridge and second stage as loads
     - 50.4 deg (fast_hot)
     - 90.5 deg
     - 90.5 deg
     - at least 45 deg
     - ota1_loop, schematic
   * - ota1 common-mode loop phase margin
     - five corners
     - 66.2 deg (fast_hot)
     - 72.5 deg
     - 82.9 deg (slow_cold)
     - at least 45 deg
     - ota1_loop, schematic
   * - ota2 integrator loop phase margin
     - five corners, integrating phase
     - 77.5 deg (fast_hot)
     - 79.8 deg
     - 84.2 deg (slow_cold)
     - at least 45 deg
     - ota2_loop, schematic
   * - DAC switch on-resistance, share of a unit
     - slow_cold, worst switch
     - –
     - –
     - 0.2792 %
     - at most 2 %
     - switch_ron, extracted core
   * - Resolution, rms
     - 10 ms conversion (LEN 2500), 27 C; an estimate from .noise (section 6)
     - –
     - 2.83 mK
     - –
     - at most 5 mK (stretch 2 mK, missed)
     - resolution, model with the .noise density of the extracted core and the ota1 schematic
   * - Error after the one-point trim
     - -40 to 125 C, five corners
     - 0.0073 C
     - 0.0073 C
     - 0.0855 C (slow_cold, slow_hot)
     - at most 2.0 C (stretch 1.0 C, met)
     - model bench, model
   * - Error after the one-point trim, mismatch
     - -40 to 125 C, typ, 20 samples
     - 0.0055 C (sample 2)
     - –
     - 0.5525 C (sample 10)
     - at most 2.0 C
     - model bench, model
   * - Untrimmed spread, largest error before the trim
     - -40 to 125 C, five corners
     - 0.0046 C
     - 0.0046 C
     - 3.31 C (slow_cold, slow_hot)
     - printed only
     - model bench, model
   * - Supply power, logic included
     - typ (other corners in section 7)
     - –
     - 60.27 uW
     - –
     - at most 80 uW
     - conversion and flow, extracted core and routed logic
   * - Decimator bench failures and unknown outputs after reset
     - Icarus, LEN 2, 128, 2500 and 4095
     - –
     - 0 and 0
     - –
     - 0 and 0
     - decimator, SystemVerilog
   * - Routed logic: violations, setup and hold slack
     - slow and fast corners, 5 % derate
     - –
     - 0, 248.81 ns (slow), 0.10 ns (fast)
     - –
     - 0, at least 0 ns, at least 0 ns
     - flow, routed logic

The model bench sweeps temperature itself, so the cold and hot corners of one process and supply
give the same model figures.

The violations of the routed logic are the sum of its routing design-rule, antenna and maximum
slew, capacitance and fanout violations, and each of them is 0. The other figures of the flow
bench, at the same two corners (the kit's Liberty slow_1p08V_125C and fast_1p32V_m40C) with the
same derate, are listed in the following table. The clock-gating checks are those of the
decimator's clock gate (a latch and an AND gate enabled by STROBE).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Corner
   * - Clock-gating setup slack
     - 248.81 ns
     - slow
   * - Clock-gating hold slack
     - 0.39 ns
     - fast
   * - Recovery slack of the synchronized reset
     - 496.79 ns
     - slow
   * - Removal slack of the synchronized reset
     - 0.19 ns
     - fast
   * - Recovery and removal checks
     - 166 and 166
     - each corner
   * - Cells of the routed logic
     - 1576
     - –
   * - CPU time of the flow
     - 442.9 s
     - –

6 Resolution
============

The resolution row of section 5 is an estimate, not a simulation of the converter's noise.
ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the
noise of the clocked circuit cannot be simulated directly. The resolution bench therefore takes
the input-referred noise density of the front end from a .noise analysis at 27 C (bias, the
extracted bridge core at its trim code and mean tap count, the ota1 schematic and C1, flicker
noise included), fits it as white plus flicker noise, and carries a seeded sequence with that
density into the model, at ota1's input. The model converts a record of 200 results at LEN 2500
(1 s), each is read through the characteristic, and the resolution is their standard deviation.

The figures behind the estimate are listed in the following table. Figures in this section come
from ``.ci/run`` on a clean clone of the code at commit 14789f7, from the resolution bench at
typ.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Share of ota1, rhigh and rsil in the noise in band
     - 97.5 %, 2.2 %, 0.3 %
   * - White density, flicker density at 1 Hz
     - 40.9 nV/rtHz, 1459 nV/rtHz
   * - Flicker corner
     - 1272 Hz
   * - rms in band from 1 Hz through the sinc2 response of LEN 2500
     - 2.95 uV
   * - Sensitivity at 27 C
     - 0.825 mK/uV
   * - rms from the density alone
     - 2.43 mK
   * - Record of 200 results against the density alone
     - +16.4 % (bar 20 %)

The flicker noise of ota1's input pair sets the resolution.

7 Power
=======

The power row holds the supply power at typ with the logic included. ngspice measures the
transistor circuit, in which the logic runs event-driven and draws nothing, so the logic's share
is taken from OpenSTA on the routed logic, and the two are added. The transistor circuit's power
is averaged over the window of the first result (the 256 bits before the first DVALID at LEN 128).
The logic's activity comes from a gate-level simulation of the routed netlist that takes the
conversion's own bits over that window and must give the conversion's DOUT. The parts are listed
in the following table. Figures in this section come from ``.ci/run`` on a clean clone of the
code at commit 14789f7.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Part at typ (1.2 V, 27 C)
     - Power
     - Source
   * - Transistor circuit: bridge, OTAs, bias, comparator, latch, switch drivers
     - 46.49 uW
     - conversion bench, typ, ngspice supply power over the judged window, extracted core
   * - Logic: reset synchronizer, sequencer, decimator
     - 13.78 uW
     - OpenSTA on the routed logic at sg13g2_stdcell_typ_1p20V_25C, activity of the
       conversion's own bits
   * - Total, the power row
     - 60.27 uW
     - sum of the two, against at most 80 uW

The supply power at the other corners is listed in the following table, from the same run.
The logic's part there is taken at the kit's Liberty of the corner's process, which is
sg13g2_stdcell_slow_1p08V_125C at the slow corners and sg13g2_stdcell_fast_1p32V_m40C at the
fast corners. The kit has no Liberty of those processes and supplies at other temperatures. The
logic's leakage is therefore overstated at slow_cold, where it is taken at 125 C, and understated
at fast_hot, where it is taken at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Transistor circuit
     - Logic
     - Total
   * - slow_cold
     - 34.01 uW
     - 11.76 uW
     - 45.78 uW
   * - slow_hot
     - 34.46 uW
     - 11.95 uW
     - 46.41 uW
   * - fast_cold
     - 64.44 uW
     - 17.05 uW
     - 81.48 uW
   * - fast_hot
     - 63.28 uW
     - 17.27 uW
     - 80.55 uW

At both fast corners (ff, 1.32 V) the total is above 80 uW, the limit that the power row sets at
typ. The row is judged at typ only.

8 Curves
========

Every curve in this section is drawn by ``make curves`` from the signoff run folder of
``.ci/run`` on a clean clone of the code at commit 14789f7, and its caption says whether it
comes from the model or the extracted core.

.. figure:: curves/error_after_trim.png

   Error after the one-point trim at 27 C against temperature, at the five corners and over 20
   mismatch samples at typ. Model.

.. figure:: curves/error_before_trim.png

   Error before any trim against temperature, the same runs. Model.

.. figure:: curves/converted_value.png

   Converted value mu = DOUT / R^2 against temperature: the model at typ (line, LEN 2500) and
   the transistor conversions at the corners and mismatch samples (circles, LEN 128), with the
   model of each conversion's own corner (crosses). Model and extracted core.

.. figure:: curves/noise_density.png

   Input-referred noise density of the front end at 27 C from .noise, its white plus flicker
   fit, and the resolution estimate that the model gives with it. .noise on the extracted core
   and the ota1 schematic, carried into the model.

.. figure:: curves/conversion_typ.png

   One conversion at typ with LEN 128, from reset release to the first DVALID: V1P - V1M and
   the bitstream BS. Extracted core.

9 Layout
========

The bridge core (Rs, both Rp strings with their trim segments and switches, the 18 rhigh units
with their dummies, and the DAC, dummy and trim switches) is drawn in Magic by a Tcl script and
shown below (``make layout-png``). From left to right it holds Rs, the interdigitated X and Y
strings of Rp, and the rhigh array, with every Rn group and DAC tap centred on its middle slot.
The switches stand in a row under the arrays. ota1, C1 and the other blocks are not drawn yet,
and their figures come from their schematics.

.. figure:: bridge_core_layout.png

   The drawn bridge core.

The checks of the drawn core are listed in the following table. Figures in this section come
from the drawn core's configuration in ``.ci/run`` on a clean clone of the code at commit
14789f7.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 55 devices and 16 ports match
   * - Area
     - 72,433 um2
   * - Extracted wiring capacitance
     - 6,510 fF
   * - DAC switch on-resistance on the extracted core, slow_cold
     - 0.2793 % of a unit, against at most 2 %
