=====================
Model, trim and noise
=====================

1 Model
=======

The real-number model (``model/modulator_model.sv``) describes the modulator by the
quantities of its block simulations. The product's own logic (``rtl/solidbridge_logic.sv``,
unchanged) clocks it in Icarus, so DOUT and DVALID come from the sequencer and decimator that
the chip contains. ``model/model_bench.sv`` places both, reads the parameters from a file that
each bench writes for its run, and starts from the transistor circuit's reset state: both
integrators shorted and the delay line at 1010. CLK and RST_N follow the conversion bench
(RST_N rises at 20.1 us), and the logic leaves reset through its synchronizer in both, so the
first DVALID at LEN 128 comes at 597.5 us in both.

The first integrator follows the equations below, where b1 to b4 are the delay line's taps,
i is the differential current that raises V1 = V1P - V1M, and e = V(Y) - V(X) is ota1's
differential input.

::

    i = I0 - (b1 I1 + b2 I2 + b3 I3 + b4 I4) - Gd e,    e = Vos + vn + V1/A
    C1 dV1/dt = i

The taps are constant between DAC edges, so each step of the model solves this exactly. V1 is
sampled at the end of P0 for the second integrator and read at the end of P2 by the sum,
so a DAC value counts 0.25 toward the next sample and 0.75 toward the one after, as in the
circuit. The comparator decides at the start of P3 on

::

    q = (CA Cs / (C2 CF)) u2 + V1 + VDD sum_k (Cgk / CF) (2 bk - 1)

with the capacitor ratios of the loop model at its design point (``tcl/loop_model.tcl``). The
comparator's offset is not in the model, because the second-order loop refers it to the input
divided by the gain of two integrators. vn is an input-referred noise sequence, one value a bit
cycle, used by the resolution bench only.

2 Parameters from block simulations
===================================

The parameters are taken from one ngspice run for each corner or mismatch sample
(``tcl/blocks.tcl``), in which bias, bridge_core (extracted) and ota1 share one netlist, so that
one seed describes one part. The run first makes the trim search at 27 C (codes 0 to 7, the
balance nearest mu = 0.525) and then, at each temperature set with ``option temp``, measures
the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 60

   * - Parameter
     - Measurement
   * - I0
     - Differential current into X and Y held at VT/2, every tap joined
   * - I1 to I4
     - Change of that current when one tap alone is on
   * - Gd
     - Decrease of the current for a 10 mV step of e, with no tap on and with all four on; the
       model takes it at the mean tap count 4 mu
   * - Vos, A
     - ota1 with C1 and the bridge on its inputs, and a testbench servo that holds V1 at 0
       and at 50 mV; Vos is e at V1 = 0
   * - C1
     - One cap_cmim of the modulator's size, from a 10 kHz .ac

3 Characteristic and trim
=========================

Temperature is read from x = 5 - 4 mu, with mu = DOUT / LEN^2 at LEN 2500. The characteristic
T = P(ln x) is fitted at typical from the model's results at 13 temperatures from -40 to
125 C, as the polynomial of lowest order whose largest error stays under 0.05 C. Its
coefficients are in ``model/characteristic.txt``, written by ``tcl/characteristic.tcl`` through
``make characteristic``. The model bench at typical fits again and fails when the committed
characteristic reads more than 0.01 C from its own fit anywhere in the range of ln x.

At every corner and sample the TRIM code is chosen at 27 C, and the one-point trim adds one
offset to ln x, chosen so that the reading at 27 C is exactly 27 C. The error after trim is the
largest |P(ln x + offset) - T| over the 13 temperatures, and the untrimmed spread is the same
without the offset. At typical, four more cases check the trim method. Codes 0 and 7 are
reached by moving the rhigh sheet resistance by -16 % and +12 %, so that the search picks them
and only the number of trim switches in the path changes. The ratio of Rp to Ru is moved by
+2 % and -2 % in the same way. These cases also move the rhigh resistors of ota1 and the bias
block.

4 Resolution
============

The resolution bench (``benches/resolution.tcl``) estimates the noise of a 10 ms conversion
at 27 C. ngspice cannot simulate the noise of a clocked circuit, so the figure is an estimate
from .noise. The analysis takes its input at a source in series with ota1's input, where Vos
sits, and its output at V1P - V1M, with bias, the extracted bridge core at its trim code and
mean tap count, ota1 and C1, flicker noise included. Its input-referred density is
v_n + i_n / (Gd + jwC1), which does not depend on ota1's gain. The density is fitted as white
plus flicker noise, and a seeded sequence with that density, white plus flicker down to 1 Hz
(``tcl/noise.tcl``), is added to Vos in the model. The model converts a record of 200 results
at LEN 2500 (1 s), each is read through the characteristic, and the resolution is their
standard deviation. The rms that the density gives through the sinc2 response from 1 Hz is
printed beside it, and the two must agree within 20 %.

5 Results
=========

The model bench's figures in ``.ci/run`` on a clean clone of the present code are listed in the
following table. They are model figures, with parameters from the extracted core and the ota1
and bias schematics. The bench sweeps temperature itself, so the cold and hot corners of one
process and supply give the same figures.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 10 10 12 12

   * - Corners
     - Trim
     - mu at 27 C
     - C1, pF
     - Gain, dB
     - Untrimmed spread, C
     - Error after trim, C
   * - typ
     - 4
     - 0.52895
     - 54.01
     - 69.07
     - 0.005
     - 0.007
   * - slow_cold, slow_hot
     - 6
     - 0.51713
     - 59.41
     - 68.78
     - 3.308
     - 0.086
   * - fast_cold, fast_hot
     - 1
     - 0.53547
     - 48.61
     - 69.02
     - 1.902
     - 0.024

Over the 20 mismatch samples at typical, ota1's offset ranges from -0.375 to +0.374 mV, the
untrimmed spread from 0.15 to 0.97 C, and the error after trim is at most 0.553 C (sample 10),
against the 2.0 C of the specification. The trim-method cases at typical give 0.066 C with
code 0, 0.121 C with code 7, 0.049 C with Rp/Ru 2 % high (where the search picks code 3) and
0.006 C with Rp/Ru 2 % low. The characteristic is a cubic in ln x, with a largest fit error of
0.0046 C. The additive error that the offset trim cannot cancel is what remains: ota1's offset
through Gd, and the change of the trim switches' share of Rp with temperature.

The resolution bench at typical gives the figures in the following table, from the same run.
They are estimates from .noise, carried into the model.

.. list-table::
   :header-rows: 1
   :widths: 45 20

   * - Figure
     - Value
   * - Share of ota1, rhigh, rsil in the in-band noise
     - 97.5, 2.2, 0.3 %
   * - White density, flicker density at 1 Hz
     - 40.9, 1459 nV/rtHz
   * - Flicker corner
     - 1272 Hz
   * - In-band rms from 1 Hz, sinc2 of LEN 2500
     - 2.95 uV
   * - Sensitivity
     - 0.825 mK/uV
   * - rms from the density
     - 2.43 mK
   * - Standard deviation of 200 results (resolution)
     - 2.83 mK
   * - Model against density
     - +16.4 %

ota1's input pair sets the resolution, so the 2 mK stretch row would need less flicker noise
from ota1 (a larger pair, or the chopped ota1 that a later version may have). The spread of a
1 s record is itself uncertain: in 15 runs of the bench with other seeds of the noise sequence,
made while the bench was built and not part of CI, the record read -11 to +15 % against the
density, so the 20 % row can be missed by a change of the design that leaves the noise as it is.

At every corner the conversion bench runs the model from the same reset with LEN 128 at its own
corner and temperature, and the model's result lies within 0.0305 % FS of the transistor
result at the corners (0.0732 % FS in mismatch sample 1), against the 0.2 % FS of the
specification (Conversion runs, section 1).
