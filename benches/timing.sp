* ============================================================================
* timing.sp    phase generator and FIR-DAC delay line timing
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Each input comes through 1 kOhm and 50 fF of source and wiring. The sources
* have tanh edges of 1.1 ns (10 to 90 %) rather than PULSE or PWL corners, because
* the cells stopped with a timestep too small at those breakpoints.
* Every node starts at 0 V under a full supply (uic), because the operating
* point does not converge with the flip-flops and latches held in reset.
.param edge = 0.5n
.param clock_freq = 2meg

Vdd    vdd      0  {vdd}
Bclk   clk_src  0  V = {vdd}/2*(1 + tanh(sin(6.2831853*clock_freq*(time - 250n))/(6.2831853*clock_freq*edge)))
Rclk   clk_src  clk  1k
Cclk   clk      0  50f
Brst   rst_src  0  V = {vdd}/2*(1 + tanh((time - 1u)/edge))
Rrst   rst_src  rst_n  1k
Crst   rst_n    0  50f

* comparator decisions 0 1 1 0, each settled in P2 before its shift, so that
* the first two shifts move every tap both ways
Bd     d_src    0  V = {vdd}/2*(tanh((time - 3.9u)/edge) - tanh((time - 7.9u)/edge))
Rd     d_src    d  1k
Cd     d        0  50f

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xphase vdd 0 clk rst_n p0 p1 p2 p3 p0b p1b p2b p3b ev evb phase_gen
Xdac   vdd 0 p3b rst_n d b1 b2 b3 b4 b1b b2b b3b b4b s1 s2 s3 s4 j1 j2 j3 j4 bs fir_dac

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* phases, eight tgates each
Xl00 vdd 0 0 0 p0 p0b tgate
Xl01 vdd 0 0 0 p0 p0b tgate
Xl02 vdd 0 0 0 p0 p0b tgate
Xl03 vdd 0 0 0 p0 p0b tgate
Xl04 vdd 0 0 0 p0 p0b tgate
Xl05 vdd 0 0 0 p0 p0b tgate
Xl06 vdd 0 0 0 p0 p0b tgate
Xl07 vdd 0 0 0 p0 p0b tgate
Xl10 vdd 0 0 0 p1 p1b tgate
Xl11 vdd 0 0 0 p1 p1b tgate
Xl12 vdd 0 0 0 p1 p1b tgate
Xl13 vdd 0 0 0 p1 p1b tgate
Xl14 vdd 0 0 0 p1 p1b tgate
Xl15 vdd 0 0 0 p1 p1b tgate
Xl16 vdd 0 0 0 p1 p1b tgate
Xl17 vdd 0 0 0 p1 p1b tgate
Xl20 vdd 0 0 0 p2 p2b tgate
Xl21 vdd 0 0 0 p2 p2b tgate
Xl22 vdd 0 0 0 p2 p2b tgate
Xl23 vdd 0 0 0 p2 p2b tgate
Xl30 vdd 0 0 0 p3 p3b tgate
Xl31 vdd 0 0 0 p3 p3b tgate
Xl32 vdd 0 0 0 p3 p3b tgate
Xl33 vdd 0 0 0 p3 p3b tgate

* evaluate window, twelve tgates and eight AND2 inputs
Xle0 vdd 0 0 0 ev evb tgate
Xle1 vdd 0 0 0 ev evb tgate
Xle2 vdd 0 0 0 ev evb tgate
Xle3 vdd 0 0 0 ev evb tgate
Xle4 vdd 0 0 0 ev evb tgate
Xle5 vdd 0 0 0 ev evb tgate
Xle6 vdd 0 0 0 ev evb tgate
Xle7 vdd 0 0 0 ev evb tgate
Xle8 vdd 0 0 0 ev evb tgate
Xle9 vdd 0 0 0 ev evb tgate
Xlea vdd 0 0 0 ev evb tgate
Xleb vdd 0 0 0 ev evb tgate
Xa0 and0 ev b1 vdd 0 sg13g2_and2_1
Xa1 and1 ev b1b vdd 0 sg13g2_and2_1
Xa2 and2 ev b2 vdd 0 sg13g2_and2_1
Xa3 and3 ev b2b vdd 0 sg13g2_and2_1
Xa4 and4 ev b3 vdd 0 sg13g2_and2_1
Xa5 and5 ev b3b vdd 0 sg13g2_and2_1
Xa6 and6 ev b4 vdd 0 sg13g2_and2_1
Xa7 and7 ev b4b vdd 0 sg13g2_and2_1

* DAC switches, two gates on each S and one on each J
Xs1a 0 s1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs1b 0 s1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs2a 0 s2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs2b 0 s2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs3a 0 s3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs3b 0 s3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs4a 0 s4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xs4b 0 s4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xj1  0 j1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xj2  0 j2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xj3  0 j3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Xj4  0 j4 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
set num_threads=1
save vdd p0 p1 p2 p3 p0b p1b p2b p3b ev evb b1 b2 b3 b4 b1b b2b b3b b4b s1 s2 s3 s4 j1 j2 j3 j4 bs
tran 0.1n 9.2u 0 1n uic

* Every measure writes to /dev/null, so that only the figures below are printed
* as 'name = value'. A failed measure keeps the sentinel set just before it.
let failed = 0

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------
* A switch gate counts as off below 20 % of the supply on an NMOS and above
* 80 % on a PMOS, so every gap is taken where the device is nearly off.
let supply = -100
meas tran supply find v(vdd) at=0.5u > /dev/null
if supply < 0.5
  let failed = failed + 1
end
let level = supply/2
let level_n = 0.2*supply
let level_p = 0.8*supply
set level = "$&level"
set level_n = "$&level_n"
set level_p = "$&level_p"

* ----------------------------------------------------------------------------
* Reset state and preset pattern
* ----------------------------------------------------------------------------
* Phases are sampled twice with RST_N low and the clock running. The taps are
* sampled once more after release, just before the first shift.
compose reset_expect values 1 0 0 0 0 1 1 1 0 1
let preset_errors = 0
let reset_errors = 0
foreach at_time 0.6u 0.9u
  let i = 0
  foreach node p0 p1 p2 p3 p0b p1b p2b p3b ev evb
    let sample = -100
    meas tran sample find v($node) at=$at_time > /dev/null
    if sample < -1
      let failed = failed + 1
    end
    if (sample gt level) ne reset_expect[i]
      let reset_errors = reset_errors + 1
    end
    let i = i + 1
  end
end

compose preset_expect values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 1
foreach at_time 0.6u 0.9u 2.6u
  let i = 0
  foreach node b1 b2 b3 b4 b1b b2b b3b b4b s1 s2 s3 s4 j1 j2 j3 j4 bs
    let sample = -100
    meas tran sample find v($node) at=$at_time > /dev/null
    if sample < -1
      let failed = failed + 1
    end
    if (sample gt level) ne preset_expect[i]
      let preset_errors = preset_errors + 1
    end
    let i = i + 1
  end
end

* ----------------------------------------------------------------------------
* Phase sequence
* ----------------------------------------------------------------------------
* One sample in the middle of each phase for two bit periods after release.
let sequence_errors = 0
let step = 0
foreach at_time 1.5u 2.0u 2.5u 3.0u 3.5u 4.0u 4.5u 5.0u
  let phase = (step + 1) % 4
  let i = 0
  foreach node p0 p1 p2 p3
    let sample = -100
    meas tran sample find v($node) at=$at_time > /dev/null
    if sample < -1
      let failed = failed + 1
    end
    if (sample gt level) ne (i eq phase)
      let sequence_errors = sequence_errors + 1
    end
    let i = i + 1
  end
  let sample = -100
  meas tran sample find v(ev) at=$at_time > /dev/null
  if sample < -1
    let failed = failed + 1
  end
  if (sample gt level) ne (phase ge 2)
    let sequence_errors = sequence_errors + 1
  end
  let step = step + 1
end

* ----------------------------------------------------------------------------
* Phase edges
* ----------------------------------------------------------------------------
* Each pair is timed from 20 ns before its opening clock edge. The list is
* P0, P1, P2, P3 and the next P0 of one bit period, then EV.
let edge_start = vector(6)
let edge_start[0] = 2.73e-6
let edge_start[1] = 3.23e-6
let edge_start[2] = 3.73e-6
let edge_start[3] = 4.23e-6
let edge_start[4] = 4.73e-6
let edge_start[5] = 3.73e-6
let open_at = vector(6)
let close_at = vector(6)
let skew = vector(12)
let width = vector(6)
let k = 0
foreach pair p0 p1 p2 p3 p0 ev
  let from = edge_start[k]
  set from = "$&from"
  let t_rise_n = -100
  let t_fall_n = -100
  let t_fall_p = -100
  let t_rise_p = -100
  let t_rise = -100
  let t_fall = -100
  let t_fall_b = -100
  let t_rise_b = -100
  meas tran t_rise_n when v($pair)=$level_n rise=1 td=$from > /dev/null
  meas tran t_fall_n when v($pair)=$level_n fall=1 td=$from > /dev/null
  meas tran t_fall_p when v({$pair}b)=$level_p fall=1 td=$from > /dev/null
  meas tran t_rise_p when v({$pair}b)=$level_p rise=1 td=$from > /dev/null
  meas tran t_rise when v($pair)=$level rise=1 td=$from > /dev/null
  meas tran t_fall when v($pair)=$level fall=1 td=$from > /dev/null
  meas tran t_fall_b when v({$pair}b)=$level fall=1 td=$from > /dev/null
  meas tran t_rise_b when v({$pair}b)=$level rise=1 td=$from > /dev/null
  let stamps = vector(8)
  let stamps[0] = t_rise_n
  let stamps[1] = t_fall_n
  let stamps[2] = t_fall_p
  let stamps[3] = t_rise_p
  let stamps[4] = t_rise
  let stamps[5] = t_fall
  let stamps[6] = t_fall_b
  let stamps[7] = t_rise_b
  if vecmin(stamps) < 0
    let failed = failed + 1
  end
  let open_at[k] = t_rise_n
  if t_fall_p < t_rise_n
    let open_at[k] = t_fall_p
  end
  let close_at[k] = t_fall_n
  if t_rise_p > t_fall_n
    let close_at[k] = t_rise_p
  end
  let skew[2*k] = t_rise - t_fall_b
  let skew[2*k+1] = t_rise_b - t_fall
  let width[k] = t_fall - t_rise
  let k = k + 1
end

let gaps = vector(4)
let gaps[0] = open_at[1] - close_at[0]
let gaps[1] = open_at[2] - close_at[1]
let gaps[2] = open_at[3] - close_at[2]
let gaps[3] = open_at[4] - close_at[3]
let phase_gap_ns = vecmin(gaps)*1e9
let ev_gaps = vector(2)
let ev_gaps[0] = open_at[5] - close_at[1]
let ev_gaps[1] = open_at[4] - close_at[5]
let ev_gap_ns = vecmin(ev_gaps)*1e9
let complement_skew_ns = vecmin(skew)*1e9
let widths = vector(5)
let widths[0] = width[0]
let widths[1] = width[1]
let widths[2] = width[2]
let widths[3] = width[3]
let widths[4] = width[4]
let phase_width_ns = vecmin(widths)*1e9
let ev_width_ns = width[5]*1e9

* ----------------------------------------------------------------------------
* Shift order
* ----------------------------------------------------------------------------
* After shift n the taps hold decisions n to n-3, with the preset 1010 standing
* in for the decisions before the first.
compose history values 0 1 0 1 0 1 1 0
let shift_errors = 0
let n = 1
foreach at_time 3.0u 5.0u 7.0u 9.0u
  let tap = 0
  foreach node b1 b2 b3 b4
    let sample = -100
    meas tran sample find v($node) at=$at_time > /dev/null
    if sample < -1
      let failed = failed + 1
    end
    if (sample gt level) ne history[n + 3 - tap]
      let shift_errors = shift_errors + 1
    end
    let tap = tap + 1
  end
  let sample = -100
  meas tran sample find v(bs) at=$at_time > /dev/null
  if sample < -1
    let failed = failed + 1
  end
  if (sample gt level) ne history[n + 3]
    let shift_errors = shift_errors + 1
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Break before make
* ----------------------------------------------------------------------------
* Both directions on every tap, timed from 50 ns before the shift. The first
* shift turns B1 and B3 off and B2 and B4 on, and the second undoes it.
let off_at = vector(8)
let on_at = vector(8)

let t_off = -100
let t_on = -100
meas tran t_off when v(s1)=$level_n fall=1 td=2.7u > /dev/null
meas tran t_on when v(j1)=$level_n rise=1 td=2.7u > /dev/null
let off_at[0] = t_off
let on_at[0] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(j2)=$level_n fall=1 td=2.7u > /dev/null
meas tran t_on when v(s2)=$level_n rise=1 td=2.7u > /dev/null
let off_at[1] = t_off
let on_at[1] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(s3)=$level_n fall=1 td=2.7u > /dev/null
meas tran t_on when v(j3)=$level_n rise=1 td=2.7u > /dev/null
let off_at[2] = t_off
let on_at[2] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(j4)=$level_n fall=1 td=2.7u > /dev/null
meas tran t_on when v(s4)=$level_n rise=1 td=2.7u > /dev/null
let off_at[3] = t_off
let on_at[3] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(j1)=$level_n fall=1 td=4.7u > /dev/null
meas tran t_on when v(s1)=$level_n rise=1 td=4.7u > /dev/null
let off_at[4] = t_off
let on_at[4] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(s2)=$level_n fall=1 td=4.7u > /dev/null
meas tran t_on when v(j2)=$level_n rise=1 td=4.7u > /dev/null
let off_at[5] = t_off
let on_at[5] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(j3)=$level_n fall=1 td=4.7u > /dev/null
meas tran t_on when v(s3)=$level_n rise=1 td=4.7u > /dev/null
let off_at[6] = t_off
let on_at[6] = t_on

let t_off = -100
let t_on = -100
meas tran t_off when v(s4)=$level_n fall=1 td=4.7u > /dev/null
meas tran t_on when v(j4)=$level_n rise=1 td=4.7u > /dev/null
let off_at[7] = t_off
let on_at[7] = t_on

if vecmin(off_at) < 0
  let failed = failed + 1
end
if vecmin(on_at) < 0
  let failed = failed + 1
end
let bbm_gap_ns = vecmin(on_at - off_at)*1e9

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Any measure that found no crossing leaves the deck without figures.
if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end
echo "phase_gap_ns = $&phase_gap_ns"
echo "ev_gap_ns = $&ev_gap_ns"
echo "complement_skew_ns = $&complement_skew_ns"
echo "phase_width_ns = $&phase_width_ns"
echo "ev_width_ns = $&ev_width_ns"
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "reset_errors = $&reset_errors"
echo "preset_errors = $&preset_errors"
echo "sequence_errors = $&sequence_errors"
echo "shift_errors = $&shift_errors"
quit 0
.endc

.end
