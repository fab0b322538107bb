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
(RST_N rises at 20.1 us), so the first DVALID at LEN 128 comes at 596.5 us in both.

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
