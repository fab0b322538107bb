* ============================================================================
* timing.sp    phase and DAC driver non-overlap
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The enables come from the logic through bridges, with 0.15 ns edges at the
* supply's levels. Reset holds phase 0 until 1 us, then the phases step every
* 500 ns. The taps change with the end of phase 3 at 2.5 us and 4.5 us.
.param wire = 1

Vdd  vdd  0  {vdd}
Vmid mid  0  {vdd/2}

Ve0n e0_n 0  PWL(0 0 1u 0 1.00015u {vdd} 2.5u {vdd} 2.50015u 0 3u 0 3.00015u {vdd}
+                4.5u {vdd} 4.50015u 0 5u 0 5.00015u {vdd})
Ve1n e1_n 0  PWL(0 {vdd} 1u {vdd} 1.00015u 0 1.5u 0 1.50015u {vdd} 3u {vdd} 3.00015u 0
+                3.5u 0 3.50015u {vdd} 5u {vdd} 5.00015u 0)
Ve3n e3_n 0  PWL(0 {vdd} 2u {vdd} 2.00015u 0 2.5u 0 2.50015u {vdd} 4u {vdd} 4.00015u 0
+                4.5u 0 4.50015u {vdd})
Vevn ev_n 0  PWL(0 {vdd} 1.5u {vdd} 1.50015u 0 2.5u 0 2.50015u {vdd} 3.5u {vdd} 3.50015u 0
+                4.5u 0 4.50015u {vdd})

* taps 1 and 3 start at 1, taps 2 and 4 at 0
Vta  tap_a 0 PWL(0 {vdd} 2.5u {vdd} 2.50015u 0 4.5u 0 4.50015u {vdd})
Vtb  tap_b 0 PWL(0 0 2.5u 0 2.50015u {vdd} 4.5u {vdd} 4.50015u 0)

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xphase vdd 0 e0_n e1_n e3_n ev_n p0 p0b p1 p1b p3 ev evb phase_gen

* The ring of gated stages in phase_gen and the interlocked pairs of fir_dac
* each have one state at t = 0, but at ss and -40 C Newton misses it without
* a hint.
.nodeset v(xphase.busy_ev)=0 v(ev)=0 v(evb)={vdd}
.nodeset v(s1)={vdd} v(j1)=0 v(s2)=0 v(j2)={vdd} v(s3)={vdd} v(j3)=0 v(s4)=0 v(j4)={vdd}
Xdac   vdd 0 tap_a tap_b tap_a tap_b tap_b tap_a tap_b tap_a
+      s1 s2 s3 s4 j1 j2 j3 j4 fir_dac

* ----------------------------------------------------------------------------
* Gate loads
* ----------------------------------------------------------------------------
* The switches pass signals near mid-supply, so their channels sit at mid.

* sample and hold switches of P0 and P1
Xl00 vdd 0 mid mid p0 p0b tgate
Xl01 vdd 0 mid mid p0 p0b tgate
Xl02 vdd 0 mid mid p0 p0b tgate
Xl03 vdd 0 mid mid p0 p0b tgate
Xl10 vdd 0 mid mid p1 p1b tgate
Xl11 vdd 0 mid mid p1 p1b tgate
Xl12 vdd 0 mid mid p1 p1b tgate
Xl13 vdd 0 mid mid p1 p1b tgate

* step and rest switches of the sum
Xle0 vdd 0 mid mid ev  evb tgate
Xle1 vdd 0 mid mid ev  evb tgate
Xle2 vdd 0 mid mid ev  evb tgate
Xle3 vdd 0 mid mid ev  evb tgate
Xle4 vdd 0 mid mid evb ev  tgate
Xle5 vdd 0 mid mid evb ev  tgate
Xle6 vdd 0 mid mid evb ev  tgate
Xle7 vdd 0 mid mid evb ev  tgate

* FIR compensation gates
Xg0 g0 evb 0 vdd 0 sg13g2_nor2_1
Xg1 g1 evb 0 vdd 0 sg13g2_nor2_1
Xg2 g2 evb 0 vdd 0 sg13g2_nor2_1
Xg3 g3 evb 0 vdd 0 sg13g2_nor2_1
Xg4 g4 evb 0 vdd 0 sg13g2_nor2_1
Xg5 g5 evb 0 vdd 0 sg13g2_nor2_1
Xg6 g6 evb 0 vdd 0 sg13g2_nor2_1
Xg7 g7 evb 0 vdd 0 sg13g2_nor2_1

* comparator clock
Xc3 p3n p3 vdd 0 sg13g2_inv_1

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

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimated routes at 2 fF per 10 um, scaled by wire
Cwp0  p0  0 {30f*wire}
Cwp0b p0b 0 {30f*wire}
Cwp1  p1  0 {30f*wire}
Cwp1b p1b 0 {30f*wire}
Cwev  ev  0 {40f*wire}
Cwevb evb 0 {40f*wire}
Cwp3  p3  0 {10f*wire}
Cws1  s1  0 {30f*wire}
Cws2  s2  0 {30f*wire}
Cws3  s3  0 {30f*wire}
Cws4  s4  0 {30f*wire}
Cwj1  j1  0 {30f*wire}
Cwj2  j2  0 {30f*wire}
Cwj3  j3  0 {30f*wire}
Cwj4  j4  0 {30f*wire}

.control
set num_threads=1

* Every measure writes to /dev/null, so that only the figures below are printed
* as 'name = value'. Each measure starts from a sentinel of -1 and must land
* within 20 ns after its input edge, so a missing or wrong crossing fails the
* deck.
compose phase_edges values 1u 1.5u 2.5u 3u 3.5u 4.5u 5u
compose sample_phases values 0 1 2 3 0 1 2 3 0 1
compose pulse_starts values 1u 2.5u 3u 4.5u
compose tap_edges values 2.5u 2.5u 2.5u 2.5u 4.5u 4.5u 4.5u 4.5u

foreach scale 1 2
  if $scale > 1
    alterparam wire = $scale
    reset
  end
  save vdd p0 p0b p1 p1b p3 ev evb s1 s2 s3 s4 j1 j2 j3 j4
  tran 0.05n 5.3u 0 5n

  let failed = 0
  let window = 20e-9

* ----------------------------------------------------------------------------
* Thresholds
* ----------------------------------------------------------------------------
* A switch is closed with its NMOS gate below 20 % and its PMOS gate above
* 80 % of the supply, and open as soon as either crosses back.
  let supply = -1
  meas tran supply find v(vdd) at=0.1u > /dev/null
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
* Phase sequence
* ----------------------------------------------------------------------------
* One sample in the reset state and one in the middle of every phase after it
  let sequence_errors = 0
  let k = 0
  let expect = vector(7)
  foreach at_time 0.5u 1.25u 1.75u 2.25u 2.75u 3.25u 3.75u 4.25u 4.75u 5.25u
    let phase = sample_phases[k]
    let expect[0] = phase eq 0
    let expect[1] = phase ne 0
    let expect[2] = phase eq 1
    let expect[3] = phase ne 1
    let expect[4] = phase eq 3
    let expect[5] = phase ge 2
    let expect[6] = phase lt 2
    let i = 0
    foreach node p0 p0b p1 p1b p3 ev evb
      let sample = -1
      meas tran sample find v($node) at=$at_time > /dev/null
      if sample < -0.5
        let failed = failed + 1
      end
      if (sample gt level) ne expect[i]
        let sequence_errors = sequence_errors + 1
      end
      let i = i + 1
    end
    let k = k + 1
  end

* ----------------------------------------------------------------------------
* Phase gaps
* ----------------------------------------------------------------------------
* P0 to P1, P1 to EV and EV to P0, at every edge of the run
  let close_at = vector(7)
  let open_at = vector(7)
  let k = 0
  foreach node p0 p1 ev p0 p1 ev p0
    let edge = phase_edges[k]
    set edge = "$&edge"
    let t_n = -1
    let t_p = -1
    meas tran t_n when v($node)=$level_n fall=1 td=$edge > /dev/null
    meas tran t_p when v({$node}b)=$level_p rise=1 td=$edge > /dev/null
    if (t_n lt edge) + (t_p lt edge) + (t_n gt edge + window) + (t_p gt edge + window)
      let failed = failed + 1
    end
    let close_at[k] = t_n
    if t_p > t_n
      let close_at[k] = t_p
    end
    let k = k + 1
  end

  let k = 0
  foreach node p1 ev p0 p1 ev p0 p1
    let edge = phase_edges[k]
    set edge = "$&edge"
    let t_n = -1
    let t_p = -1
    meas tran t_n when v($node)=$level_n rise=1 td=$edge > /dev/null
    meas tran t_p when v({$node}b)=$level_p fall=1 td=$edge > /dev/null
    if (t_n lt edge) + (t_p lt edge) + (t_n gt edge + window) + (t_p gt edge + window)
      let failed = failed + 1
    end
    let open_at[k] = t_n
    if t_p < t_n
      let open_at[k] = t_p
    end
    let k = k + 1
  end
  let phase_gap = vecmin(open_at - close_at)*1e9

* ----------------------------------------------------------------------------
* Phase widths
* ----------------------------------------------------------------------------
* P1 from 1 us and 3 us, P0 from 2.5 us and 4.5 us, at half the supply
  let widths = vector(4)
  let k = 0
  foreach node p1 p0 p1 p0
    let edge = pulse_starts[k]
    let edge_end = edge + 500e-9
    set edge = "$&edge"
    set edge_end = "$&edge_end"
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v($node)=$level rise=1 td=$edge > /dev/null
    meas tran t_fall when v($node)=$level fall=1 td=$edge_end > /dev/null
    if (t_rise lt edge) + (t_rise gt edge + window) + (t_fall lt edge_end) + (t_fall gt edge_end + window)
      let failed = failed + 1
    end
    let widths[k] = t_fall - t_rise
    let k = k + 1
  end
  let phase_width = vecmin(widths)*1e9

* ----------------------------------------------------------------------------
* Break before make
* ----------------------------------------------------------------------------
* Every tap turns one way at 2.5 us and back at 4.5 us. Both gates are taken
* at 20 % of the supply, where the DAC switches are nearly off.
  let off_at = vector(8)
  let on_at = vector(8)
  let k = 0
  foreach node s1 j2 s3 j4 j1 s2 j3 s4
    let edge = tap_edges[k]
    set edge = "$&edge"
    let t_off = -1
    meas tran t_off when v($node)=$level_n fall=1 td=$edge > /dev/null
    if (t_off lt edge) + (t_off gt edge + window)
      let failed = failed + 1
    end
    let off_at[k] = t_off
    let k = k + 1
  end

  let k = 0
  foreach node j1 s2 j3 s4 s1 j2 s3 j4
    let edge = tap_edges[k]
    set edge = "$&edge"
    let t_on = -1
    meas tran t_on when v($node)=$level_n rise=1 td=$edge > /dev/null
    if (t_on lt edge) + (t_on gt edge + window)
      let failed = failed + 1
    end
    let on_at[k] = t_on
    let k = k + 1
  end
  let bbm_gap = vecmin(on_at - off_at)*1e9

* ----------------------------------------------------------------------------
* Results of one run
* ----------------------------------------------------------------------------
  if failed > 0
    echo "error: $&failed measures failed with $scale times the wire loads"
    quit 1
  end
  set phase_gap_$scale = "$&phase_gap"
  set bbm_gap_$scale = "$&bbm_gap"
  set phase_width_$scale = "$&phase_width"
  set sequence_errors_$scale = "$&sequence_errors"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let sequence_total = $sequence_errors_1 + $sequence_errors_2
let width_least = $phase_width_1
if $phase_width_2 < width_least
  let width_least = $phase_width_2
end
echo "phase_gap_ns = $phase_gap_1"
echo "phase_gap_wire2_ns = $phase_gap_2"
echo "bbm_gap_ns = $bbm_gap_1"
echo "bbm_gap_wire2_ns = $bbm_gap_2"
echo "sequence_errors = $&sequence_total"
echo "phase_width_ns = $&width_least"
quit 0
.endc

.end
