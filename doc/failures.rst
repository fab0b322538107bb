===============
Design failures
===============

1 Failures met in design
========================

Each failure met while the design was brought up is recorded with its cause and its fix.

1.1 Trim search ran at the corner temperature
---------------------------------------------

The first trim search at fast_hot picked the code for 125 C rather than 27 C, so every code
gave the same balance as the final DC point. The cause was an ``.option temp`` line in the
balance deck, which the corner's ``.temp`` line overrides. The temperature is now set with
``option temp`` in the control section before each operating point.

1.2 Timestep too small at clock edges
-------------------------------------

The first conversion runs stopped with "timestep too small" at one of the first clock edges
after RST_N rose, with the trouble reported on the supply node, then on CLK or RST_N. Two
flip-flops of the kit alone, clocked at 2 MHz, stopped the same way after 23 to 570 us, with
gear or trapezoidal integration, with reltol 1e-3 or 1e-4, with raised itl4, gmin, rshunt,
abstol or cshunt, and with a NAND-built flip-flop in place of sg13g2_dfrbp_1. The point of
failure moved with every change of the step sequence, so it is numerical and not a fault of
the circuit. Three changes let some runs go further: the supply reaches the IP
without a series resistance, clock and reset have 0.2 ns edges (2 ns and 20 ns edges failed
sooner), and the maximum step is set to 100 ns instead of the 5 ns print step. A conversion
that still stops is repeated with a maximum step of 70 ns and then 140 ns, three runs at most,
and the bench prints how many it took.

The runs of ``make check`` still stop at 22.5 to 27 us at slow_cold, slow_hot and fast_cold,
and at 117 us at typ, at the same points in two runs. At fast_cold the stop comes at the rise of
P3 at 23.5 us for all three maximum steps. The nodes that move most just before it are internal
nodes of the phase generator's flip-flops and decoder, some of them 0.1 V below ground. By then
V1P and V1M already stand 0.26 V below and 0.25 V above VCM1 and still ramp at 0.1 V/us, because
the preset tap sum of 2 is far above 4 mu (0.79 at fast_cold) for the first cycles after reset.
That start-up swing is inside the 0.3 V budget but close to it, and it is a lead for the next
look at both the stops and the R4 case.

1.3 Conversion run far over its CPU budget
------------------------------------------

The first phase generator and delay line held 736 transistors (29 delay cells for wide phase
gaps), and one microsecond of conversion took about 15 CPU seconds. The phase gaps are now set
by interlocked NOR gates that wait for the previous phase to fall, and the break-before-make
drivers by cross-coupled NOR pairs, which cut the logic to 308 transistors (134 and 174).

1.4 First OTA offset and noise over budget
------------------------------------------

With a 90 um2 input pair and 8 um loads the offset sigma of ota1 was 0.58 mV, above the
0.5 mV budget, and with a 180 um2 pair its input noise was 5.2 uV rms in band, against 3 uV.
Flicker noise of the pair dominated both times. The pair is now 240/2.5 um (600 um2) and the
fixed part of the first-stage load is 16 um long. The larger pair's input capacitance cut the
fast_hot phase margin of the integrator loop from 64.6 to 54.1 degrees.

1.5 First OTA common-mode loop at 53 degrees
--------------------------------------------

With the whole first-stage load under common-mode feedback, the load gates and a weak 0.5 uA
diode put a pole near the common-mode crossing. Three quarters of the load now run from a fixed
bias and one quarter from the CMFB, which gives 58.8 degrees or more at every corner.

1.6 Second OTA gain
-------------------

A single long NMOS as the mirror load of ota2 gave about 30 dB, because this kit's short and
long NMOS alike keep an output conductance of 0.2 to 0.7 times the drain current per volt. Four
devices in series in each side of the mirror and a 2 um input pair give about 42 dB, short of
the 60 dB first aimed at. The second integrator follows the first, so its finite gain is
suppressed by the loop gain of the first.

1.7 Sampling step of the SC integrator too large
------------------------------------------------

The first SC integrator moved 1.7 % more charge each sample than Cs (V1P - V1M), because the
switch junctions on plate b add to Cs. Cs is drawn at 98.5 fF to compensate.

1.8 Leakage at 125 C
--------------------

In the ota2 loop bench at fast_hot, about 0.8 nA of leakage through the off sampling switch on
plate b flowed through the testbench servo and moved the output 356 mV. The servo resistance was
lowered to 100 MOhm. In the converter the same leakage acts as an offset of the second
integrator, which the first integrator's gain suppresses.

1.9 Measures printed as figures
-------------------------------

signoff reads every line of the form 'name = value' that a deck prints, and ngspice prints one
for each ``meas``. The timing deck sends its measures to /dev/null and catches a failed measure
with a sentinel value set just before it.
