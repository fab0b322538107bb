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

The state of each row of the specification is given in the following table. Every figure is
the worst over its corners and mismatch samples in the `signoff run` of `make check` on a clean
clone, on the leaf schematics (transistors with junction areas and estimated wire loads) and the
hand-written levels above them. Rows that are not met stand in `signoff/pending`.

| Row | Limit | Figure | Bench, corners |
|-----|-------|--------|----------------|
| Conversion at typical, 256 cycles | 0.3 % FS | not met: no run reached its first DVALID | conversion, typ (ngspice stops at 117 of 596 us) |
| Conversion at every corner | 1 % FS | not met: no run reached its first DVALID | conversion, all five corners |
| ota1 DC gain, 40 samples | 50 dB min | 64.7 dB | ota1_dc, slow_cold and slow_hot |
| ota1 output common mode, 40 samples | 100 mV max | 13.5 mV | ota1_dc, slow_cold and slow_hot |
| ota1 pair and tail saturation, 40 samples | 50 mV min | 146 mV | ota1_dc, slow_cold and slow_hot |
| ota1 integrator phase margin | 45 deg min | 54.1 deg | ota1_loop, five corners |
| ota1 CMFB phase margin | 45 deg min | 58.8 deg | ota1_loop, five corners |
| ota2 integrator phase margin | 45 deg min | 78.4 deg | ota2_loop, five corners |
| DAC switch on-resistance | 2 % of a unit max | 0.28 % (schematic; the core is not drawn yet) | switch_ron, slow_cold |
| Decimator bench failures and reset unknowns | 0 and 0 | 0 and 0 | decimator, Icarus |
| Resolution, 10 ms conversion | 5 mK max | not built yet | |
| Error after the one-point trim | 2.0 C max | not built yet (model) | |
| Power at typical, logic included | 80 uW max | not measured: no conversion completed | |
| Decimator flow: violations, setup and hold slack | 0, 0 ns, 0 ns | not built yet | |

The design's own rows hold as follows in the same run: phase gap 0.059 ns and DAC
break-before-make gap 0.018 ns (least, fast_cold), no sequence, preset or shift error in the
delay line, SC step error 0.30 %, passive-sum weight error 0.71 %, comparator resolve time 2.1 ns
for 1 mV with no wrong decision.

One conversion run (288 cycles, 576 us) is far over its budget of 12 CPU minutes. A run of the
conversion deck without the decimator, stopped at 200 us at typical, took 967 CPU seconds
(70,249 time points), so a whole run needs at least 48 CPU minutes in ngspice 45 on this
machine. A run at fast_hot had not reached its first DVALID after 82 CPU minutes.
The conversion bench is therefore cut at 20 minutes, and `make check` took 20 minutes (1206 s)
on 8 cores. No figure comes from an extracted layout yet, because the core is not drawn yet.

## 2 Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog,
tclsh with tcllib, and `signoff`, the sign-off command of this flow. Two commands build and
check everything:

```
make            # one conversion at typical: trim code, DC balance, converted value, error
make check      # netlists, tests, signoff run on every configuration, then the open items
```

`make conversion-full CORNER=typ` runs one whole conversion without the 20-minute cut that
the sign-off run puts on it; its results are recorded in the Conversion runs document under doc/.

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
