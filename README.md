# solidbridge

solidbridge is hard IP for IHP SG13G2 that converts die temperature to a digital code from the
1.2 V core (1.08 to 1.32 V, -40 to 125 C). A Wheatstone bridge of rsil (Rp) and rhigh (Rn)
resistors is read out by a second-order continuous-time delta-sigma modulator with a 4-tap
FIR-DAC. The DAC is a set of rhigh units taken from the same array as Rn and embedded in the
bridge. A unit that balance does not need is returned to the bridge common mode instead of
being left across Rp, so the bridge keeps its sensitivity and both DAC edges see the same step.
A sinc2 decimator turns the 500 kHz bitstream into a code that is a resistance ratio.

```
 VDD --Rs(rsil)-- VT ---------------- bridge_core ----------------+
                       Rp, Rn, DAC units (rhigh), RCM switches    |
                       X, Y = virtual grounds, about 0.32 VDD     |
        X,Y --> ota1 + C1 (CT integrator) --> V1 --> SC integrator (ota2) --+
                                              \--- feedforward ------------+--> comparator --> latch
 transistor level (xschem, SPICE)                                                              |
 ..............................................................................................|....
 logic (SystemVerilog, d_cosim in simulation)                                                   v
 CLK --> sequencer: phase ring, FIR delay line b[n-1]..b[n-4] (preset 1010), BS, strobe <-- DECISION
           |  phase enables                  |  taps and their inverses        |  BS, strobe
 ..........|.................................|.................................|...................
           v                                 v                                 v
 phase_gen: interlocked drivers     fir_dac: break-before-make drivers    decimator (sinc2) --> DOUT
 P0, P1, EV with 1 ns gaps, P3      S and J of every DAC tap
```

The logic runs in ngspice as event-driven SystemVerilog under one d_cosim instance. Every cell
whose output drives a switch gate or a capacitor plate, the interlocks in front of those cells,
the comparator and its latch are transistors. CLK is divided into phases P0 to P3 of 500 ns,
so the bitstream runs at 500 kHz, and every phase edge follows a rising CLK edge.

## 1 Results

The state of each row of the specification is given in the following table. Every figure is
the worst over its corners and mismatch samples in the `signoff run` of `.ci/run` on a clean
clone of the present code, and says where it comes from. The converter is simulated on its leaf
schematics (transistors with junction areas and estimated wire loads) and the hand-written
levels above them, except the bridge core, which is drawn: every bench that contains it
simulates its extracted netlist, with the fingers of each switch and the folds of each resistor
merged (Design failures, section 1.21), and 'extracted core' marks those figures. 'Model' marks
figures of the real-number model, whose parameters come from block simulations of the extracted
core with the ota1 and bias schematics (doc/model.rst). Rows that are not met stand in
`signoff/pending`.

| Row | Limit | Figure | Bench, corners |
|-----|-------|--------|----------------|
| Conversion at typical, 256 cycles | 0.3 % FS | 0.0221 % FS, extracted core | conversion, typ |
| Conversion at every corner | 1 % FS | 0.0464 % FS at fast_hot, extracted core | conversion, five corners |
| Conversion, mismatch at slow_cold | 1 % FS | 0.0782 % FS (sample 2), extracted core | conversion, two seeds |
| ota1 DC gain, 40 samples | 50 dB min | 64.7 dB, schematic | ota1_dc, slow_cold and slow_hot |
| ota1 output common mode, 40 samples | 100 mV max | 13.5 mV, schematic | ota1_dc, slow_cold and slow_hot |
| ota1 pair and tail saturation, 40 samples | 50 mV min | 145.9 mV, schematic | ota1_dc, slow_cold and slow_hot |
| ota1 integrator phase margin | 45 deg min | 50.4 deg, schematic | ota1_loop, five corners |
| ota1 CMFB phase margin | 45 deg min | 66.2 deg, schematic | ota1_loop, five corners |
| ota2 integrator phase margin | 45 deg min | 77.5 deg, schematic | ota2_loop, five corners |
| DAC switch on-resistance | 2 % of a unit max | 0.2792 %, extracted core (0.2793 % in the core's own configuration) | switch_ron, slow_cold |
| Decimator bench failures and reset unknowns | 0 and 0 | 0 and 0 | decimator, Icarus |
| Model agreement | 0.2 % FS | 0.0427 % FS at fast_hot, model against extracted core (0.0671 % FS in mismatch sample 1, which the row does not hold) | conversion, five corners |
| Resolution, 10 ms conversion | 5 mK max | 2.83 mK, model with the .noise density of the extracted core and the ota1 schematic, an estimate from .noise (2.43 mK from the density alone) | resolution, typ |
| Error after the one-point trim | 2.0 C max | 0.086 C at slow_cold, model | model, five corners |
| Error after the one-point trim, 20 samples | 2.0 C max | 0.553 C (sample 10), model | model, typ |
| Untrimmed spread (printed) | none | 3.31 C at slow_cold, model | model, five corners |
| Stretch: error after trim, resolution | 1.0 C, 2 mK | 0.086 C met, 2.83 mK missed | model, resolution |
| Power at typical, logic included | 80 uW max | 60.27 uW: 46.49 uW of the transistor circuit (ngspice, extracted core) and 13.78 uW of the logic (OpenSTA on the routed netlist, with the activity of the conversion's own bits) | conversion, typ |
| Logic flow: violations, setup and hold slack | 0, 0 ns, 0 ns min | 0 violations, 248.81 ns setup (slow), 0.10 ns hold (fast), recovery and removal included, routed logic | flow, slow and fast Liberty with a 5 % derate |

The design's own rows hold as follows in the same run, on the schematics, and for the rows of
the conversion, the start-up and the model with the core extracted. The SC phase gap is 1.42 ns
and the DAC break-before-make gap 0.92 ns, both least at fast_cold and still 1.41 and 0.96 ns
with twice the estimated wire load. The sequencer bench and the reset test of the whole logic
find no failure and no unknown output, with RST_N released at and near a CLK edge and every
state of the phase ring that is not one hot forced once. With RST_N low, ota1's output common
mode is 5.9 mV from its target and its pair and tail keep 175 mV of saturation at slow_cold.
The SC step error is 0.49 % and the passive-sum weight error 0.62 %, and the comparator
resolves 1 mV in 2.1 ns with no wrong decision. The largest swing of V1 from VCM1 is 210.9 mV
(fast_cold, limit 300 mV; 209.4 mV in mismatch sample 2), the least margin from the latch
output's last change to the first flip-flop's sampling edge is 487.0 ns (slow_hot, limit
100 ns), no conversion took a step back after the logic had advanced, and every bridged logic
output stood at its reset level at reset release. Every conversion's first DVALID came at
597.5 us, the cycle that the synchronized release defines. The routed logic (1,576 cells) has
no routing, antenna, slew, capacitance or fanout violation, and its least recovery, removal and
clock-gating hold slacks are 496.79, 0.19 and 0.39 ns over the 166 flip-flops behind the
synchronizer.

The start-up bench runs the conversion's deck from the supply ramp to the 20th bit at twelve
points between the locked corners (1.10, 1.16 and 1.30 V at -30, 0, 60 and 110 C, typical
process). At every point the bits started with at least 4 ones and 4 zeros, no bridged output
left its reset level, and V1 swung at most 152.0 mV (1.30 V, -30 C). At typical the model's
characteristic is a cubic in ln x with a largest fit error of 0.0046 C, the committed
coefficients read within 0.0001 C of the run's own fit, and the trim-method cases give 0.066 C
(code 0), 0.121 C (code 7), 0.049 C (Rp/Ru +2 %, where the search picks code 3) and 0.006 C
(Rp/Ru -2 %) after the trim. The resolution bench's 1 s record reads 16.4 % above the rms
that the .noise density gives through the sinc2 response, inside its 20 %.

The power row is judged at typical. At 1.32 V the total comes to 81.48 uW at fast_cold and
80.55 uW at fast_hot (64.44 and 63.28 uW of it analog), and at 1.08 V to 45.78 and 46.41 uW;
the logic's share there is taken at the kit's fast (1.32 V, -40 C) and slow (1.08 V, 125 C)
Liberty, the only ones it has near those supplies, so its leakage at fast_hot reads low.

One conversion (597.5 us of circuit time) on the extracted core took 83,570 to 91,363 time
points and 1443 to 1594 CPU seconds in that run, over the budget of 60,000 time points and 15
CPU minutes (900 s). The same conversion took 1166 CPU s at typ in a run on a quieter machine,
so the CPU seconds of one run follow the machine's load. Three recorded attempts to cut the time
points (Design failures, section 1.25) reached 65,151 points at typ but stopped five of twelve
conversions, so the deck keeps its settings. The whole `.ci/run` took 247.6 CPU minutes and
45.1 minutes of wall time on 8 cores, with a fresh-clone `make` running beside it, and 243.1 CPU
minutes and 41.4 minutes alone on the next commit, which changed only tests and the CI script
and gave the same figures, against the budget of 120 CPU minutes; the seven conversions took
about 178 of them and the start-up grid 22 to 24. Both
misses stand in `signoff/pending` (`conversion_cpu` and `ci_cpu`). Conversion runs, section 1,
lists every run.

The conversion deck starts ngspice with glibc's malloc perturbation set, because d_cosim
compares each logic output with event memory that it never clears, so an output could fail to
reach the circuit depending on the heap's history (Design failures, section 1.23).

## 2 Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog,
Magic, netgen, KLayout with its Python module, OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys, OpenROAD and OpenSTA, tclsh with tcllib, and `signoff`, the sign-off command of this
flow. Two commands build and check everything:

```
make            # one conversion at typical: trim code, DC balance, converted value, error,
                # the model's value and the temperature that the result reads
make check      # netlists, tests, signoff run on every configuration, then the open items
```

On a fresh clone `make` exits 0 and ends as follows (the figure line of the conversion is wrapped
here). mu_conversion is the converted value DOUT / 128^2, and temperature_c the temperature it
reads through the characteristic, at the typical corner's 27 C. `signoff sim` calls every row
'met on the schematic', although the conversion simulates the drawn core's extracted netlist.

```
signoff sim signoff/solidbridge.toml conversion --corner typ --samples 0
conversion typ: trim_code=4, mu_dc=0.52895, mu_conversion=0.52917, error_pct_fs=0.0221,
    mu_model=0.52899, model_gap_pct_fs=0.0183, temperature_c=27.05, first_valid_us=597.5,
    power_uw=60.27, power_analog_uw=46.49, power_logic_uw=13.78, v1_swing_mv=89.1,
    vcm1_excursion_mv=90.6, latch_margin_ns=488, time_reversals=0, logic_reset_errors=0,
    transient_cpu_s=1548, transient_points=85653
row conversion_typ, met on the schematic: 0.0221 % FS (at most 0.3) at typ
row conversion_corners, met on the schematic: 0.0221 % FS (at most 1) at typ
row model_agreement, met on the schematic: 0.0183 % FS (at most 0.2) at typ
row power, met on the schematic: 60.27 uW (at most 80) at typ
row integrator_swing, met on the schematic: 89.1 mV (at most 300) at typ
row latch_margin, met on the schematic: 488 ns (at least 100) at typ
row logic_time_reversals, met on the schematic: 0 (at most 0) at typ
row logic_reset_levels, met on the schematic: 0 (at most 0) at typ
Not a sign-off. Schematic of ota1, ota2, tgate, comparator, bias and 2 more; runs in build/signoff/solidbridge.sim.conversion/spec
```

`make` builds the logic's routed netlist first (`make flow`, the stock OpenROAD flow on
ihp-sg13g2 into build/flow, about 5 CPU minutes), because the conversion's power includes the
logic's, taken from OpenSTA on that netlist with the activity of the conversion's own bits.
`make conversion CORNER=fast_cold` runs the conversion at another corner, and
`make conversion-reference CORNER=typ` runs it with the reference numerical settings (reltol
1e-4, gear), which take about three times as long. Their results are recorded in the Conversion
runs document under doc/. `make layout` draws the bridge core into build/layout and writes the
netlist that the converter simulates (layout/reduce_core.py on Magic's extraction),
`make layout-png` writes its picture in doc/, and `make crossed` runs the block benches at the
crossed corners one at a time (Crossed corners, section 2). `make model` builds the
real-number model, and `make characteristic` runs the model bench at typical and writes the
characteristic in model/characteristic.txt again from its results (doc/model.rst, section 3).
`make curves RUN=build/signoff/solidbridge` draws the datasheet's curves in doc/curves from the
run folders of the last `make check` (matplotlib, installed into build/curves-venv).

`.ci/run` installs the Debian packages the scripts use, runs `make check`, and prints its wall
time and the CPU time of everything it ran against the budget of 120 CPU minutes.

Sign-off is decided by the last line that `signoff run` prints for each configuration
(`signoff/solidbridge.toml` for the converter, `signoff/core.toml` for the drawn bridge core,
`signoff/crossed.toml` for the block benches at the crossed corners).
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list
in `signoff/pending`, which `make check` prints at the end.

## 3 Ports

The hard IP has the ports in the following table.

| Port       | Direction | Description |
|------------|-----------|-------------|
| VDD, VSS   | supply    | 1.08 to 1.32 V, shared by analog and logic |
| CLK        | input     | 2 MHz clock, 50 % duty |
| RST_N      | input     | reset, active low, asserted asynchronously; shorts V1P to V1M, X to Y and C2 directly, and presets the delay line and clears the decimator through a synchronizer |
| IBIAS      | input     | bias current sunk into the IP, 1.0 uA nominal, 0.9 to 1.1 uA |
| TRIM[2:0]  | input     | Rp range trim, static, code 4 nominal |
| LEN[11:0]  | input     | decimator half length R; 128 gives a 256-cycle conversion, 2500 gives 10 ms |
| BS         | output    | bitstream, one bit each 2 us |
| DOUT[23:0] | output    | sinc2 result, full scale R squared |
| DVALID     | output    | one bitstream-clock pulse when DOUT holds a full window |

RST_N resets both integrators directly, and the logic through a two-flip-flop synchronizer on
CLK, so the logic leaves reset on the second CLK rise after RST_N rises, whenever that is. The
count starts at the next rise (t1), which starts phase 1. The delay line shifts for the first
time at t1 + 3 T_CLK, the decimator takes that bit at t1 + 4 T_CLK and counts 32 bits to let
the loop settle, and DVALID first rises with bit 32 + 2 LEN, at t1 + 4 T_CLK (32 + 2 LEN).
With RST_N released at 20.1 us and LEN 128 that is 597.5 us. For any release it is 577.0 to
577.5 us after RST_N, and up to 578.0 us if the first synchronizer flip-flop resolves late. The
sequencer bench and the conversion bench check this to the cycle.

## 4 Layout of the project

The project's files are arranged as in the following table.

| Folder    | Contents |
|-----------|----------|
| xschem/   | leaf schematics: bridge_core, ota1, ota2, tgate, comparator, bias, phase_gen, fir_dac |
| spice/    | hand-written levels above the leaves: sc_integrator, modulator |
| rtl/      | reset synchronizer, sequencer, decimator, their top and its d_cosim wrapper, and their benches in SystemVerilog |
| flow/     | configuration, constraints and hooks of the stock OpenROAD flow for the logic |
| benches/  | ngspice decks and the command benches: conversion, start-up, model, resolution and flow |
| model/    | real-number model of the modulator, its bench around the product's logic, and the generated characteristic |
| tcl/      | loop model, block simulations, model runs and fit, noise, logic bench, logic power and the measurements the benches use |
| tests/    | tests of the measurements and the model, test inputs, planted faults |
| layout/   | Magic script of the bridge core, its GDS post-processing and the reducer of its extracted netlist |
| signoff/  | sign-off configurations, locked limits and the open list |
| doc/      | datasheet and its curves, port report, design review, design failures, conversion runs, crossed corners, model, core layout picture |
