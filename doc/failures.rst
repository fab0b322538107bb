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

1.2 Timestep too small after reset
----------------------------------

The first conversion runs stopped with "timestep too small, trouble with node vdd" at one of
the first clock edges after RST_N rose. The same failure came with the phase generator and the
delay line alone, and went away only when the supply reached the circuit without a series
resistance (1 ohm, with or without 10 pF of decoupling, with gear or trapezoidal integration).
The conversion bench now drives VDD from its source directly. Signals and the clock still
reach the IP through a source resistance.

1.3 Conversion run far over its CPU budget
------------------------------------------

The first phase generator and delay line held 736 transistors (29 delay cells for wide phase
gaps), and one microsecond of conversion took about 15 CPU seconds. The phase gaps are now set
by interlocked NOR gates that wait for the previous phase to fall, and the break-before-make
drivers by cross-coupled NOR pairs, which cut the logic to about 260 transistors.
