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
look at both the stops and the R4 case. Section 1.16 later found the mechanism of the stops of the
comparator, a Newton iterate that runs away inside a regenerating latch until the compiled
PSP103 returns NaN. Flip-flops are such latches too, but the runs with transistor-level
flip-flops were not repeated to confirm it.

The stops went away when the flip-flops and the decode left the transistor netlist (section
1.10). Their internal stack nodes, some of them below ground, had set the step at every clock
edge.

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

1.10 Logic at transistor level
------------------------------

With six sg13g2_dfrbp_1 flip-flops and the phase decode at transistor level, a conversion needed
about 157 CPU minutes and ngspice stopped with a timestep too small at 22.5 us (slow_cold),
23.5 us (fast_cold) and 117 us (typ). The phase counter and its decode, the FIR delay line and
the decimator now run as SystemVerilog under one d_cosim instance. Only the cells that drive
switch gates and their interlocks, the comparator and its latch remain transistors, and each
digital-to-analog bridge feeds only the input of such a cell.

1.11 d_cosim stalled with a 40-bit output port
-----------------------------------------------

ngspice stalled at time zero whenever one of the upper bits of the logic's single 40-bit output
port was high, which the reset state does. The Icarus shim of d_cosim reads one 32-bit word for
each port. The outputs now leave through two ports of 24 and 16 bits, and a deck still lists
them most significant bit first.

1.12 Start-up swing of the first integrator
-------------------------------------------

At fast_cold the first integrator swung 377 mV from VCM1 four cycles after reset release, and
231 mV at slow_hot, against the 300 mV of integrator_swing. The FIR compensation adds a term
to the quantizer input whose mean goes as (2 mu - 1), and in steady state V2 carries its
inverse, so at the ends of the range V2 has to move after release. The first integrator
supplies that move, and its swing in volts goes as Iu T / C1. The loop model reproduced the
swing for every preset of the delay line, so the preset was not the cause. The first decision
after release is taken after only 1.4 us of integration, when the compensation term of the
1010 preset still outweighs V1, so it comes out 0 at every corner, and at the high end of the
range that lengthens the excursion. C1 went to 36 pF per side with the compensation capacitors
1.5 times smaller, which keeps the noise transfer and scales every swing of V1 by 1/1.5. The
fast_cold swing fell to 262 mV, but fast_hot, where Iu T / C1 is 1.6 times typical, then
reached 387 mV. C1 is now 54 pF per side, with the compensation capacitors scaled once more
(33.5, 27.2, 17.4 and 4.0 fF).

1.13 VCM1 ripple from the feedforward capacitors
------------------------------------------------

VCM1, a divider tap with 2.4 pF, rippled 32 to 38 mV every cycle and sagged 12 to 30 mV after
reset, because the feedforward capacitors rested on it. Each feedforward capacitor now rests on
the opposite output of ota1 and steps to its own, so it moves by V1P - V1M and VCM1 carries no
switched charge. Two capacitors of 0.25 pF give the weight of the former 0.5 pF.

VCM1 now carries 12 pF, which its divider (555 kOhm seen from the tap) charges with a time
constant of 6.7 us. After the supply ramp that ends at 10 us, VCM1 is still about 80 mV below its
final value when the bench releases RST_N at 20.1 us, and it settles within the 32 bits that the
decimator lets pass before its first window. The conversion bench prints the whole excursion of
VCM1 from reset release to the first DVALID (vcm1_excursion_mv), and the integrator swing is
taken from its mean, so both figures include this settling.

1.14 Phase gaps of one gate delay
---------------------------------

The interlocked NOR gates of the first phase generator gave 59 ps between phases and the
cross-coupled NOR pairs 18 ps of break-before-make at fast_cold, which wiring could eat. Each
interlock now waits until the previous gate line has been low for the delay of a slow inverter
(a 0.15/3 um PMOS pulling up a minimum inverter input), taken from the line itself after its
driver. The gaps are 1.4 ns and 0.9 ns at fast_cold and barely move with twice the wire load.

1.15 Operating point of the SC bench
------------------------------------

The sc_step bench started with every phase off, so the sampling plates and the sum nodes
floated at the operating point, which converged only through the transient fallback. The
bench now starts in P0, where every plate and both sum nodes are driven.

1.16 Timestep too small as the comparator decides
-------------------------------------------------

With the logic under d_cosim, some runs still stopped with a timestep too small, always 1.5 to
2.5 ns after a rising CLK edge that starts phase 3, while the comparator regenerated. Every
change of the numerical settings moved the stops to another edge or another corner. The stop of
mismatch sample 2 at slow_cold (65.5 us) repeats exactly and was taken apart. Holding the
logic's latch input low from 65.45 us on left the stop where it was, so the logic and its
bridges play no part. After the stop every node voltage and device current was NaN. With
floating-point traps set around the kit's PSP103, which comes as compiled Verilog-A, the first
invalid operation was the square root of -3e-8 inside the model, for the PMOS of the inverter
behind the StrongARM, evaluated at a drain voltage of 28.8 MV and a gate voltage of 577 kV.

In the step that failed (0.55 ns, after steps of 0.15 to 0.27 ns through the regeneration),
Newton wandered for about 40 iterations with the StrongARM outputs between -0.5 and 1 V, and
then jumped to those voltages in one iteration. A step much longer than the time constant of a
regenerating latch (tens of ps) has several solutions, and its Jacobian passes near singular.
Built-in SPICE models limit the voltages that one Newton iteration may apply, but the compiled
PSP103 has no limiting, and ngspice starts each retry from the last iterate, so the NaN stayed
in every retry until the step fell below its minimum. The step control never followed the
regeneration, because the charges of the latch nodes, a few fC, lie far below the charge
tolerance. The same wandering flipped the latch output back and forth in runs that completed:
the final runs before the fix show 13 (typ) and 61 (slow_cold) latch-output changes within
50 ns of the one before, where the circuit makes one decision a cycle.

The conversion deck now carries two step-control probes. An ideal VCVS copies the StrongARM's
differential output onto 300 pF, and another copies the latch's differential output. Their
charges are large enough that the truncation-error control follows each regeneration, and the
VCVS inputs draw no current, so the circuit is unchanged. With the probes, all seven
conversions reach their first DVALID, no latch output changes twice within 50 ns, and the swing
of V1 and the supply power at typical agree with the reference settings (Conversion runs,
section 2). Because the probes keep the comparator resolved, the charge tolerance could be
raised to 5e-13, which brought the CPU time back under its budget.

1.17 Conversion over its CPU budget
-----------------------------------

With the logic under d_cosim and a PULSE clock at reltol 1e-3, a run to 100.5 us at typical took
164 CPU s and 16,329 time points, about 300 a bitstream cycle, which projected a whole
conversion to about 20 CPU minutes. Most of the points lay in the first few ns after each rising
clock edge, and about 19 followed each falling edge. Two changes brought a whole conversion to
13 to 15 minutes: a charge tolerance of 5e-14, which stops
the step control from resolving every fF logic node to a few ps, and a clock with tanh edges,
whose falling edges set no breakpoint. A clock without breakpoints let ngspice step over the
rising edge (59 ns late at fast_cold), so a source with no load puts breakpoints at every rising
edge. Conversion runs, section 2, gives the comparison with the reference settings.

1.18 Second integrator slow at hot corners
------------------------------------------

The second integrator's step bench held its 1 % bar at typ, slow_cold and fast_hot, the corners
its rows then named, with a reason that the capacitor ratio holds across corners. The crossed
corners showed 1.35 % at ff_hot_wcs, and the locked slow_hot gave 2.0 %. V2 looked flat at the
end of P1, but the error was incomplete settling: ota2 ran on one IB in its tail, and at 125 C
its unity-gain frequency fell to about 0.5 MHz. A longer input pair lowered it further and
doubled the error. Two tail units (2 IB) gave 0.44 % at slow_hot and 0.73 % at ff_hot_wcs, and
both rows of the step bench now hold at every corner.

1.19 No operating point for phase_gen at ss, cold and high supply
-----------------------------------------------------------------

The timing bench found no operating point at ss, -40 C and 1.32 V, and at slow_cold it passed
only through the transient fallback. phase_gen closes a ring of three gated stages through
their busy outputs, which has one state under reset, but Newton did not find it. A nodeset on
the stage that closes the ring (BUSY_EV and EV low, EVB high) gives the operating point at once
at ss_cold_hv. At slow_cold the interlocked select and join pairs of fir_dac needed one as well
(each pair at the state its tap input sets), and with both the bench finds its operating point
directly at every corner.

1.20 First cut of the drawn core
--------------------------------

The layout script met these faults before the core passed DRC and LVS. Magic loaded a stale
bridge_core.mag from its run folder and produced empty devices, so the make target now removes
old .mag files first. The generator takes its via offsets as signed strings (+40 and -40);
without a sign the vias sat in the middle of the column. The DAC join tracks had one pin each
and came out at 0.12 um2 (M3.d), so every track is now at least 1 um long. The switches sat
about 22 um from the nearest substrate tie (LU.b), so a tap strip runs under the switch row,
tied to VSS in every gap. A ring-tie via left a 0.075 um Metal1 notch (M1.b), a strap centre
off the 5 nm grid gave 0.195 um Metal4 stubs (M4.a), and stacked vias at the tap ties lacked
Metal2 (M2.d); pins are now snapped to the grid and the ties carry a Metal2 pad. The folded
rsil segments each add their own end resistance, which the schematic does not carry: one
resistor drawn as 189.3 um segments reads 0.69 % higher in ngspice than one resistor of the
same length (Rs 0.57 %, an rhigh unit 0.065 %). The conversions simulate the extracted core,
which has them, so only the schematic figures of the core leave them out.

1.21 Conversion on the extracted core
-------------------------------------

With the drawn core's extracted netlist in place of its schematic, the conversions of a
``.ci/run`` on a clean clone had each used more than 27 CPU minutes without reaching their first
DVALID, and slow_cold stopped with a timestep too small at 43.5 us. Magic's netlist of the core
has 212 resistor folds and 68 switch fingers where the schematic has 31 resistors and 28
switches, and 1,633 capacitors. Of the 6.5 pF, 3.8 pF lie between VSS and 212 nets next to the
resistor arrays that nothing but capacitors reach, and the extractor ties each of them to
ground through 1e15 ohm. In runs to 40 us at typical, the schematic core took 48 CPU s, and a
netlist with fingers and folds merged still ran more than four times slower. The same merged
netlist without the capacitor-only nets, or with all capacitors taken out, took 48 to 49 s, and
with those nets tied through 1 Gohm instead of 1e15 ohm it took 37 s, so the weakly tied nodes
held the time, not the devices. Magic's full netlist with 1 Gohm ties took 67 s.

A netlist made from Magic's by a short script, with switch fingers merged into one device with
ng, resistor folds into one resistor of their summed length plus the head length of each fold
(1.336 um for rsil and 0.113 um for rhigh, the same at -40 and 125 C at typical; at worst-case
resistors 1.172 and 0.090 um, so a merged Rp is 0.08 % short there), capacitors between the
same nets merged (6,471 of Magic's 6,510 fF kept), and the capacitor-only nets tied through
1 Gohm, passed signoff's match against the schematic. In a run of ``.ci/run`` on a clean clone
with it, typ, slow_hot, fast_cold and fast_hot converted within 0.0221 to 0.0403 % FS in 1083
to 1126 CPU s, about 17 % more than on the schematic core, but slow_cold stopped with a
timestep too small at 439.5 us, 2 ns after a rising clock edge. The same deck run again with
floating-point traps stopped at the same point: Newton ran away in the NAND latch, with the
PMOS of the NAND that drives the latch output evaluated at 3.8 MV on its drain, where the
compiled PSP103 returns NaN as in section 1.16. The latch's probe makes the step control follow
the latch output once it moves, but the step that failed began before the output had moved.
The latch's set pair (SETB_M and SETB_P, the NAND latch's inputs) moves before its output does,
so it got a probe of its own, the third in the deck. With it, the conversion bench run alone at
slow_cold on the reduced netlist, with the wire loads of section 1.22, converted within
0.0049 % FS in 1100 CPU s, and in the next ``.ci/run`` on a clean clone all seven conversions
converted, within 0.0049 to 0.0843 % FS in 1110 to 1205 CPU s (Conversion runs, section 1).
The reducing script, layout/reduce_core.py, is now part of the project, with its own tests, and
the conversion and the switch row simulate the drawn core from its netlist. The 0.08 % by
which a merged Rp runs short at worst-case and best-case resistors stays: keeping the folds
apart is exact, but a 40 us run at slow_cold took 66 CPU s that way against 51 s merged.

The first try of that run was made in a tree where the logic's Icarus image had not been built.
ngspice only warned that it could not open the image, ran on with no logic, and stopped at
8.0 us. The conversion bench now fails before it starts when the image is missing, and fails
on ngspice's 'Unable to open' line.

1.22 Wire loads of the core's routes
------------------------------------

With the core drawn, the first cut took all of the estimated loads on X, Y and the DAC gate
lines out of the modulator's netlist, as if the core's extracted wiring were the whole route.
The extracted core holds 83 fF on X and 84 fF on Y, more than the 60 fF estimated for the whole
route, but only 2 to 6 fF on a gate line against the 30 fF estimated, and none of the route from
the core's edge to ota1 or to fir_dac. Those routes keep an estimate of their own beside the
extracted netlist: 20 fF each, for 100 um at 2 fF per 10 um. The timing bench keeps 30 fF on
each gate line, more than the 26 fF that route and core now give together, and twice that in its
second run.

1.23 Logic outputs lost at start-up
-----------------------------------

Conversions at supplies and temperatures between the locked corners stopped with a timestep
too small during the supply ramp or around reset release, or crawled through more than 100,000
time points, and decks that differed only in the path of the logic's Icarus image or in a
comment line split between stopping and converting. The start-up bench (Conversion runs,
section 4) ran every point of a grid of four supplies and four temperatures at typical to its
20th bit, with the inputs at fixed levels and with every input following the supply, and 84
runs of the supply ramp alone at fixed levels (1.09 to 1.31 V, -35 to 120 C) reached 8 us
without a stop. The cause was therefore not a point of supply and temperature.

A run of the start-up deck to 2 us under valgrind's memcheck found one use of uninitialised
memory, in d_cosim. d_cosim sends an output to ngspice only when its Icarus value differs from
the last value sent, and it keeps that value in event memory that it allocates at its first
call and never clears. The memory holds whatever the heap held there before, so it follows the
deck's text and the image's path. Where it holds the level 1, an output that the logic holds
at 1 in reset is never sent, and the driver cell's input stays at 0 until the logic first
changes that output after reset release.

With the grown part of every reallocation filled with the level 1 by a preloaded library, the
bridged outputs that are 1 in reset (PHASE_N[1], PHASE_N[3], EVAL_N, TAP[1], TAP[3], TAP_N[2]
and TAP_N[4]) stayed at 0 at 1.16 V and 60 C. P3 then stood high through the ramp, so the
StrongARM and its latch were clocked throughout, and with E1_N and EV_N both active the
interlocks of P0, P1 and EV formed a ring of three inversions that oscillated through the whole
ramp, each phase crossing half the supply about 300 times in the first 8 us. That run took
5,184 time points and 190 CPU s to 8 us, against 505 points and 9 s, and the start-up run was
stopped unfinished after 12 CPU minutes, six times a normal run. Floating-point traps around the
compiled PSP103, set as in section 1.16, caught no invalid operation in that time, but showed
Newton iterates of 20 to 45 V on ota2's mirror stack and up to 1.5 kV on resistors of the
bridge core, the runaway that ends in NaN where a step fails. A fill that reads as no logic
level, or as 0, left every bridged output at its reset level. Driving every output of the logic
to 1 and then to 0 in its first two nanoseconds did not help, so a change of the logic's reset
state does not remove the fault.

glibc's malloc perturbation fills every new block with one byte and every freed block with
another. d_cosim's event memory grows in place into a freed block, and a library preloaded to
print it showed pointers left there by earlier data without the perturbation, and with it only
the freed block's fill, its size and its list pointers, none of which reads as the level 1. Every
ngspice run of the conversion deck now starts with it (GLIBC_TUNABLES=glibc.malloc.perturb=165).
The start-up and conversion benches also check that the twelve bridged outputs hold the logic's
reset levels at reset release, so an output lost in this way fails a row by name instead of as
a stop. A d_cosim that cleared its event memory at its first call would make the perturbation
unnecessary. No run of the start-up grid, with or without the perturbation, stopped as the
review's runs did, so the fix rests on the mechanism that the forced fill reproduced.

1.24 Schematic balance without the fold heads
---------------------------------------------

The schematic gave Rp, Rs and the rhigh units the drawn length of their segments only, while
every fold of the layout adds the resistance of its two heads (section 1.20). The extracted
core's DC balance at typical was therefore 0.5290 and the schematic's 0.5246, so a block bench
on the schematic did not describe the drawn part. Each folded resistor of the schematic now
carries its segments' length plus the equivalent length of the heads of every fold after the
first, 1.336 um for rsil and 0.113 um for rhigh, the figures with which layout/reduce_core.py
merges the extracted folds. With them the balance of the conversion bench's trim search, run
alone through ``signoff sim`` with and without ``--schematic``, is 0.52895 on both netlists at
typical (trim code 4) and 0.17567 on both at slow_cold (trim code 6), so they agree within
0.001 % FS. The core still passes LVS against the changed schematic.

1.25 Conversion time points and CPU time
----------------------------------------

A conversion on the extracted core took 83,470 to 91,359 time points and 1176 to 1307 CPU s in
the clean-clone run, against 60,000 points and 15 CPU minutes (solidbridge architecture, section
7). The deck holds 269 PSP103 transistors (152 NMOS and 117 PMOS), 37 r3_cmc resistors, 24 MIM
capacitors and, from the reduced core, 1,093 capacitors and 212 resistors, in 1,451 equations. A
Newton iteration costs about 3.5 ms, 86 % of it in loading the devices, so the CPU time goes
with the iterations. At typical the conversion took 356,845 iterations over 85,669 time points, of
which 14,386 were rejected.

A run of the same deck to 100 us at typical gave 59.5 accepted points per 500 ns clock period
once converting. Where they fall after the rising CLK edge is shown in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - After the CLK edge
     - Points a period
     - What sets the step
   * - 0 to 1 ns
     - 15.8
     - the four corners of the edge marker's pulse, before the logic acts at 1.02 ns
   * - 1 to 2 ns
     - 19.8
     - the phase and tap drivers, and the comparator with its probes
   * - 2 to 5 ns
     - 7.2
     - the interlocks of phase_gen and fir_dac
   * - 5 to 20 ns
     - 9.1
     - growth of the step after the last event
   * - 20 to 500 ns
     - 7.6
     - growth of the step, then steps of 100 ns

Each breakpoint restarts the step at a tenth of the shorter of the last step and the gap to the
next breakpoint, so the marker's four corners in the first 0.5 ns cost 19 points in most periods
before anything moves. In about one period of six the inner corners did not stop the step after
the corner at the edge, which ran to 10 ns, and the logic took that edge 10 ns late. Periods in
which the comparator decides or resets took 68 to 74 points, the other two 42 to 48. After the
last event of a period the step doubles from a few hundred ps to 100 ns, the fastest growth that
ngspice allows, which costs about nine points a period whatever the tolerances.

The iterations of 4 us at typical were read point by point with ngspice's ``step`` command, in a
deck whose marker has one corner 0.5 ns after the edge (below). Steps with no event took about 3
iterations and held 36 % of all iterations, single steps of 6 to 13 iterations, most of them
across a CLK crossing, held 10 %, steps that the truncation-error control rejected held 23 %, and
steps in which Newton needed 10 to 30 iterations before the rejection held 30 %. The last come
1.5 to 3 ns after the logic's outputs, where a slow inverter of a phase_gen or fir_dac interlock
releases a chain of gates inside one step of about 0.5 ns, and in the comparator.

Runs of the deck to 60 us at typical screened the settings in the following table. Unless a row
says otherwise, the marker has one corner a period, 0.5 ns after the CLK edge.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 24

   * - Deck
     - Points
     - Iterations
     - V1 at 59.25 us against the first row
   * - as in the clean-clone run
     - 6,741
     - 27,266
     - 0
   * - marker with one corner a period, at the CLK edge
     - 4,928
     - 22,420
     - +0.05 mV, logic 10 ns late at every edge
   * - marker corner 0.5 ns after the edge
     - 4,816
     - 22,185
     - -0.01 mV
   * - the same with KLU
     - 4,816
     - 22,187
     - -0.01 mV, 7 % less CPU time
   * - the same with trtol 14
     - 3,693
     - 16,815
     - +0.12 mV
   * - maximum step of 250 ns
     - 4,756
     - 22,116
     - -0.01 mV
   * - abstol 1e-10
     - 4,825
     - 21,525
     - -0.01 mV
   * - probes offset by 1.2 V
     - 4,831
     - 22,538
     - +0.24 mV, but -71 mV at 30.25 us
   * - probes as VCCS into 1 mOhm, KLU
     - 4,828
     - 21,714
     - -0.01 mV
   * - the same with the first row's marker
     - 6,735
     - 24,671
     - +0.002 mV
   * - the same with the logic inputs driven as VCCS
     - 4,827
     - 21,344
     - -0.01 mV
   * - a fourth probe on the sum of the phase lines
     - 7,268
     - 29,396
     - +0.003 mV
   * - marker corners 0.5 ns and 1.4 ns after the edge, VCCS probes, KLU
     - 5,945
     - 25,154
     - -0.01 mV
   * - no probes
     - 3,343
     - 16,958
     - +216 mV

Without the probes, or with their copies offset by 1.2 V so that the tolerance follows the
offset, the comparator is not resolved, and V1 wanders by up to 225 mV and 71 mV from the run
with them. ``itl4`` from 3 to 20 left every figure unchanged. The branch current of a probe's
VCVS, 300 pF times the rate of the copied difference, must converge to reltol of its value plus
abstol. A VCCS of 1000 S into 1 mOhm beside each 300 pF follows the difference within 0.3 ps and
has no branch current, and it saved 10 % of the iterations with the first row's marker.

Three whole conversions were then run at typical, slow_cold and both slow_cold samples through
``signoff sim`` on this machine, three at a time, with the marker's one corner 0.5 ns after the
CLK edge. The results against the present deck (DOUT 8671 at typical, 2881 at slow_cold, 2851 and
2854 in the samples) are listed in the following table, as the change in DOUT, the time points
and the CPU time.

.. list-table::
   :header-rows: 1
   :widths: 25 19 19 19 18

   * - Attempt
     - typ
     - slow_cold
     - slow_cold, sample 1
     - slow_cold, sample 2
   * - 1: marker, KLU, trtol 14
     - stopped at 70.50 us
     - -2 LSB, 50,200, 772 s
     - -1 LSB, 51,538, 773 s
     - stopped at 36.00 us
   * - 2: marker, KLU, trtol 7
     - -1 LSB, 65,151, 962 s
     - stopped at 518.00 us
     - -1 LSB, 68,782, 927 s
     - +1 LSB, 71,334, 912 s
   * - 3: as 2, VCCS probes
     - -2 LSB, 65,422, 1099 s
     - stopped at 102.00 us
     - -1 LSB, 68,704, 1082 s
     - stopped at 545.50 us

The present deck, run at typical in the same way, took 85,669 points, 356,845 iterations and 1330
CPU s. Attempts 2 and 3 took 303,229 and 297,523 iterations at typical, 15 % and 17 % fewer. CPU
time per iteration varied from 3.2 to 3.7 ms between runs on this machine, so attempt 3's CPU
seconds are no worse than attempt 2's. Every run that converted gave its first DVALID at 596.5
us, no time reversal and no logic reset error, latch margins of 496 to 498 ns and V1 swings of
89.6 mV at typical, 195.4 mV at slow_cold and 205.0 and 209.5 mV in the samples.

Every stop came 1.7 to 4 ns after a CLK edge. In attempt 1 at typical the last accepted step,
0.73 ns long, carried phase_gen's interlock from SLOW0 at 0.47 V to P1 at 0.67 V, with BUSY0, ON1
and P1B moving 0.5 to 0.75 V inside it, and Newton ran away in the next step with every r3_cmc
resistor beyond its vmax. With trtol 7 the same deck ran through that point. In attempt 2 at
slow_cold the logic's outputs that end P3 restarted the step at 67 ps, the next step of 134 ps
took P3 from 1.11 V to 0.39 V, and Newton ran away in the step after it, as the comparator's
reset began and before any probe had moved. Attempt 3 stopped at slow_cold at the same point of a
period. The same deck with a longer save list and a stop time of 102.1 us ran through that point,
so these stops hang on details of the deck, as those of section 1.23 did.

Five of the twelve runs stopped, against none of the seven of the clean-clone run. The marker's
four corners restart the step four times before the logic acts, which costs 19 points a period,
but the step that meets the logic's outputs is then 0.12 ns rather than 0.67 ns, and the first
steps after them are 41 and 82 ps rather than 67 and 134 ps. The deck therefore keeps the
four-corner marker, Sparse, trtol 7 and VCVS probes. The best figures reached were those of
attempt 2 at typical, 24 % fewer time points and 15 % fewer iterations than the present deck,
with DOUT within 2 LSB at every corner that converted. A marker with a second corner 1.4 ns after
the edge, just before the logic's outputs, restarts the step at 14 ps there. With KLU and VCCS
probes it took 12 % fewer points and 8 % fewer iterations than the present deck in a run to 60 us
at typical, and passed the point where attempt 3 stopped at slow_cold in a run to 110 us, but it
has not been run as a whole conversion.

1.26 Logic flow over its CPU budget
-----------------------------------

The first run of the stock flow on the synchronizer, sequencer and decimator, with the platform's
tracks and ABC's speed script on one thread, took 666 CPU s, and 698 s on two threads, against
the 10 CPU minutes of the flow's budget. Pin access ran twice (global and detailed routing) and
took 544 CPU s with the platform's tracks against 74 s with tracks of 0.48 um (x) and 0.42 um
(y) on Metal1 to Metal5, which miss none of the cells' pins. ABC's speed script also left 1,758
cells for a 500 ns clock. The flow now maps for area (ABC_AREA, 1,446 cells), places at a
density of 0.45 and makes its own tracks, and took 300 to 388 CPU s with no violation. Two
smaller traps were met on the way: the route report holds the antenna count once for each
check, so the flow bench takes the last one, after the final repair, and the clock tree's dummy
load cells drive no net, so only connected drivers must carry parasitics.

1.27 Logic power over its budget
--------------------------------

The first routed logic drew 32.5 uW at typical with the activity of a conversion's bitstream,
against the 4 uW of the power budget (solidbridge architecture, section 7), and with the 46.5
uW of the transistor circuit the total stood 1 uW below the power row's 80 uW. Of the 168
flip-flops, 152 belong to the decimator, which moves only on the CLK edge that STROBE opens,
one in four. Synthesis had turned that enable into a multiplexer in front of flip-flops clocked
at 2 MHz, whose clock pins and tree drew 31 uW. The decimator's clock is now gated by a latch
that holds STROBE while CLK is high and an AND gate, so its registers see 500 kHz, and the
routed logic draws 13.6 uW in a run with a seeded bitstream of density 0.52 (6.0 uW in the
clock tree, 6.7 uW in the registers), and 13.78 uW with the bits of the conversion at typical in
the last ``.ci/run`` on a clean clone, where the power row reads 60.27 uW. That is still above the 4 uW of the budget, which was
set before the kit's flip-flops were known, and the power row holds the total. The decimator's
own bench checks the gated version against its window model at every length, and the flow times
the gate (a gated-clock group in the setup and hold reports). That bench had held RST_N low from
its first instant, which a simulator applies only at a clock edge, and the gated clock has none
until STROBE rises, so its first check of the cleared outputs failed; the bench now asserts
RST_N with an edge, as the logic's own reset test does.
