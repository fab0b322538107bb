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
 latch --> fir_dac: 4 flip-flops and drivers --> DAC switches in bridge_core
 first flip-flop (b[n-1]) --> BS --> decimator (sinc2, SystemVerilog) --> DOUT
 CLK 2 MHz --> phase_gen --> phases P0..P3 of 500 ns, bitstream at 500 kHz
```

## 1 Results

The state of each row of the specification is given in the following table. Every figure comes
from the leaf schematics (transistors with junction areas and estimated wire loads) and the
hand-written levels above them, run by `signoff sim` with the bench and corner named. Rows that
are not met stand in `signoff/pending`.

| Row | Limit | Figure | Run |
|-----|-------|--------|-----|
| Conversion at typical, 256 cycles | 0.3 % FS | not met, no run reached its first DVALID | conversion, typ: ngspice stops with a timestep too small at a clock edge (117 us of 600 us with the decimator; 200 us without it) |
| Conversion at every corner | 1 % FS | not met, no run reached its first DVALID | conversion, slow_cold, slow_hot, fast_cold: stopped at 22.5, 27 and 23.5 us |
| ota1 DC gain, 40 samples | 50 dB min | 70.9 dB (slow_cold), 64.7 dB (slow_hot), least sample | ota1_dc |
| ota1 output common mode, 40 samples | 100 mV max | 13.5 mV (slow_cold), 12.0 mV (slow_hot), worst sample | ota1_dc |
| ota1 pair and tail saturation, 40 samples | 50 mV min | 173 mV (slow_cold), 146 mV (slow_hot), least sample | ota1_dc |
| ota1 integrator phase margin | 45 deg min | 54.1 deg (fast_hot), 92.8 deg (typ) | ota1_loop, five corners |
| ota1 CMFB phase margin | 45 deg min | 58.8 deg (fast_hot) | ota1_loop, five corners |
| ota2 integrator phase margin | 45 deg min | 78.4 deg (fast_hot) | ota2_loop, five corners |
| DAC switch on-resistance | 2 % of a unit max | 0.28 % (schematic; the core is not drawn yet) | switch_ron, slow_cold |
| Decimator bench and reset test | 0 failures, 0 unknowns | 0 and 0 | decimator (Icarus) |
| Resolution, 10 ms | 5 mK max | not built yet | |
| Error after the one-point trim | 2.0 C max | not built yet (model) | |
| Power at typical, logic included | 80 uW max | not measured, no conversion completed | |
| Decimator flow, violations and slack | 0, 0 ns, 0 ns | not built yet | |

The ota1, ota2 and switch figures above were read from single `signoff sim` runs while the
blocks were designed; the figures of record are those in `build/signoff/solidbridge/report.json`
after `make check`.

One conversion run (288 cycles, 576 us) is far over its budget of 12 CPU minutes. A run of the
conversion deck without the decimator, stopped at 200 us at typical, took 967 CPU seconds
(70,249 time points), so a whole run needs about 48 CPU minutes in ngspice 45 on this machine. The conversion bench is therefore cut at 20 minutes,
and `make check` took CI_WALL_TIME on 8 cores.

The conversion figures above come from the conversion bench of `signoff sim` on the leaf
schematics (transistors, with estimated wire loads) and the hand-written levels above them. No
figure comes from an extracted layout yet, because the core is not drawn yet.

## 2 Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog,
tclsh with tcllib, and `signoff`, the sign-off command of this flow. Two commands build and
check everything:

```
make            # one conversion at typical: trim code, DC balance, converted value, error
make check      # netlists, tests, signoff run on every configuration, then the open items
```

`.ci/run` installs the Debian packages the scripts use and runs `make check`.

Sign-off is decided by the last line that `signoff run signoff/solidbridge.toml` prints. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in
`signoff/pending`, which `make check` prints at the end.

## 3 Ports

The hard IP has the ports in the following table.

| Port       | Direction | Description |
|------------|-----------|-------------|
| VDD, VSS   | supply    | 1.08 to 1.32 V, shared by analog and logic |
| CLK        | input     | 2 MHz clock, 50 % duty |
| RST_N      | input     | asynchronous reset, active low; shorts C1 and C2, presets the delay line, clears the decimator |
| IBIAS      | input     | bias current sunk into the IP, 1.0 uA nominal, 0.9 to 1.1 uA |
| TRIM[2:0]  | input     | Rp range trim, static, code 4 nominal |
| LEN[11:0]  | input     | decimator half length R; 128 gives a 256-cycle conversion, 2500 gives 10 ms |
| BS         | output    | bitstream, one bit each 2 us |
| DOUT[23:0] | output    | sinc2 result, full scale R squared |
| DVALID     | output    | one bitstream-clock pulse when DOUT holds a full window |

## 4 Layout of the project

The project's files are arranged as in the following table.

| Folder    | Contents |
|-----------|----------|
| xschem/   | leaf schematics: bridge_core, ota1, ota2, tgate, comparator, bias, phase_gen, fir_dac |
| spice/    | hand-written levels above the leaves: sc_integrator, modulator |
| rtl/      | decimator and its benches in SystemVerilog |
| benches/  | ngspice decks and the conversion bench |
| tcl/      | loop model and the measurements the benches use |
| tests/    | tests of the measurements and the model, test inputs, planted faults |
| signoff/  | sign-off configuration, locked limits and the open list |
| doc/      | design review and design failures |
