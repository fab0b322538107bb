switched-capacitor integrator step and quantizer sum
* ============================================================================
* sc_step.sp    integrator step and charge-sum terms
* ============================================================================
.include $ROOT/spice/sc_integrator.spice

* ----------------------------------------------------------------------------
* Supply, bias and references
* ----------------------------------------------------------------------------
Vdd        vdd 0 {vdd}
Iib        ib 0 {ibias}
Vref2_src  vref2s 0 {vdd/3}
Rref2      vref2s vref2 1k
Cref2      vref2 0 10p

* ----------------------------------------------------------------------------
* Phases, 500 ns each with 20 to 42 ns gaps, cycle 2 us
* ----------------------------------------------------------------------------
* The bench starts in P0, so every plate and the sum nodes are driven at the
* operating point.
VP0        p0d 0 PULSE({vdd} 0 478n 2n 2n 1518n 2u)
RP0        p0d p0 1k
VP0B       p0bd 0 PULSE(0 {vdd} 478n 2n 2n 1518n 2u)
RP0B       p0bd p0b 1k
VP1        p1d 0 PULSE(0 {vdd} 520n 2n 2n 458n 2u)
RP1        p1d p1 1k
VP1B       p1bd 0 PULSE({vdd} 0 520n 2n 2n 458n 2u)
RP1B       p1bd p1b 1k
VEV        evd 0 PULSE(0 {vdd} 1020n 2n 2n 958n 2u)
REV        evd ev 1k
VEVB       evbd 0 PULSE({vdd} 0 1020n 2n 2n 958n 2u)
REVB       evbd evb 1k
VP3        p3d 0 PULSE(0 {vdd} 1520n 2n 2n 458n 2u)
RP3        p3d p3 1k
Vrst       rstd 0 PWL(0 {vdd} 1.98u {vdd} 1.982u 0)
Rrst       rstd rst 1k
Vrstb      rstbd 0 PWL(0 0 1.98u 0 1.982u {vdd})
Rrstb      rstbd rstb 1k

* ----------------------------------------------------------------------------
* V1 at VCM1 +- 200 mV through the first integrator's output resistance
* ----------------------------------------------------------------------------
V1p_src    v1ps 0 PWL(0 {vdd/2} 3.99u {vdd/2} 3.992u {vdd/2+0.2} 9.99u {vdd/2+0.2} 9.992u {vdd/2} 11.99u {vdd/2} 11.992u {vdd/2-0.2} 13.99u {vdd/2-0.2} 13.992u {vdd/2})
R1p        v1ps v1p 10k
V1m_src    v1ms 0 PWL(0 {vdd/2} 3.99u {vdd/2} 3.992u {vdd/2-0.2} 9.99u {vdd/2-0.2} 9.992u {vdd/2} 11.99u {vdd/2} 11.992u {vdd/2+0.2} 13.99u {vdd/2+0.2} 13.992u {vdd/2})
R1m        v1ms v1m 10k

* ----------------------------------------------------------------------------
* Tap bits, one tap at a time after the step cycles
* ----------------------------------------------------------------------------
Vb1_src    b1s 0 PWL(0 0 15.99u 0 15.992u {vdd} 17.99u {vdd} 17.992u 0)
Rb1        b1s b1 1k
Vb2_src    b2s 0 PWL(0 0 17.99u 0 17.992u {vdd} 19.99u {vdd} 19.992u 0)
Rb2        b2s b2 1k
Vb3_src    b3s 0 PWL(0 0 19.99u 0 19.992u {vdd} 21.99u {vdd} 21.992u 0)
Rb3        b3s b3 1k
Vb4_src    b4s 0 PWL(0 0 21.99u 0 21.992u {vdd})
Rb4        b4s b4 1k
Bb1b       b1bs 0 V = {vdd} - v(b1s)
Rb1b       b1bs b1b 1k
Bb2b       b2bs 0 V = {vdd} - v(b2s)
Rb2b       b2bs b2b 1k
Bb3b       b3bs 0 V = {vdd} - v(b3s)
Rb3b       b3bs b3b 1k
Bb4b       b4bs 0 V = {vdd} - v(b4s)
Rb4b       b4bs b4b 1k

* ----------------------------------------------------------------------------
* Integrator with the comparator as its load
* ----------------------------------------------------------------------------
Xsc        vdd 0 ib v1p v1m vref2 p0 p0b p1 p1b ev evb rst rstb
+          b1 b2 b3 b4 b1b b2b b3b b4b sp sm v2 sc_integrator
Xcmp       vdd 0 p3 sp sm outp outm comparator

.tran 2n 24u
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(v2) v(sp) v(sm)
run
let sum = v(sp) - v(sm)

* ----------------------------------------------------------------------------
* V2 around each integration, sum before and after EV
* ----------------------------------------------------------------------------
let vc1 = -999
meas tran vc1 find v(v2) at=3.49u
let sa1 = -999
meas tran sa1 find sum at=3.00u
let sb1 = -999
meas tran sb1 find sum at=3.49u
let va2 = -999
meas tran va2 find v(v2) at=4.49u
let vb2 = -999
meas tran vb2 find v(v2) at=4.99u
let vc2 = -999
meas tran vc2 find v(v2) at=5.49u
let sa2 = -999
meas tran sa2 find sum at=5.00u
let sb2 = -999
meas tran sb2 find sum at=5.49u
let vc3 = -999
meas tran vc3 find v(v2) at=7.49u
let sa3 = -999
meas tran sa3 find sum at=7.00u
let sb3 = -999
meas tran sb3 find sum at=7.49u
let vc4 = -999
meas tran vc4 find v(v2) at=9.49u
let sa4 = -999
meas tran sa4 find sum at=9.00u
let sb4 = -999
meas tran sb4 find sum at=9.49u
let vc5 = -999
meas tran vc5 find v(v2) at=11.49u
let sa5 = -999
meas tran sa5 find sum at=11.00u
let sb5 = -999
meas tran sb5 find sum at=11.49u
let va6 = -999
meas tran va6 find v(v2) at=12.49u
let vb6 = -999
meas tran vb6 find v(v2) at=12.99u
let vc6 = -999
meas tran vc6 find v(v2) at=13.49u
let sa6 = -999
meas tran sa6 find sum at=13.00u
let sb6 = -999
meas tran sb6 find sum at=13.49u
let vc7 = -999
meas tran vc7 find v(v2) at=15.49u
let sa7 = -999
meas tran sa7 find sum at=15.00u
let sb7 = -999
meas tran sb7 find sum at=15.49u
let vc8 = -999
meas tran vc8 find v(v2) at=17.49u
let sa8 = -999
meas tran sa8 find sum at=17.00u
let sb8 = -999
meas tran sb8 find sum at=17.49u
let vc9 = -999
meas tran vc9 find v(v2) at=19.49u
let sa9 = -999
meas tran sa9 find sum at=19.00u
let sb9 = -999
meas tran sb9 find sum at=19.49u
let vc10 = -999
meas tran vc10 find v(v2) at=21.49u
let sa10 = -999
meas tran sa10 find sum at=21.00u
let sb10 = -999
meas tran sb10 find sum at=21.49u
let vc11 = -999
meas tran vc11 find v(v2) at=23.49u
let sa11 = -999
meas tran sa11 find sum at=23.00u
let sb11 = -999
meas tran sb11 find sum at=23.49u

if vc1 eq -999 or sa1 eq -999 or sb1 eq -999 or va2 eq -999 or vb2 eq -999 or vc2 eq -999 or sa2 eq -999 or sb2 eq -999
  echo "a step or sum measure failed"
  quit 1
end
if vc3 eq -999 or sa3 eq -999 or sb3 eq -999 or vc4 eq -999 or sa4 eq -999 or sb4 eq -999 or vc5 eq -999 or sa5 eq -999
  echo "a step or sum measure failed"
  quit 1
end
if sb5 eq -999 or va6 eq -999 or vb6 eq -999 or vc6 eq -999 or sa6 eq -999 or sb6 eq -999 or vc7 eq -999 or sa7 eq -999
  echo "a step or sum measure failed"
  quit 1
end
if sb7 eq -999 or vc8 eq -999 or sa8 eq -999 or sb8 eq -999 or vc9 eq -999 or sa9 eq -999 or sb9 eq -999 or vc10 eq -999
  echo "a step or sum measure failed"
  quit 1
end
if sa10 eq -999 or sb10 eq -999 or vc11 eq -999 or sa11 eq -999 or sb11 eq -999
  echo "a step or sum measure failed"
  quit 1
end

* ----------------------------------------------------------------------------
* Integrator gain from the +u and -u cycles
* ----------------------------------------------------------------------------
let u1        = 0.4
let ratio     = 1/16
let step_p    = vb2 - va2
let step_m    = vb6 - va6
let step_gain = (step_p - step_m)/(2*u1*ratio)
let step_error_pct = 100*abs(step_gain - 1)
let step_offset_mv = 1e3*(step_p + step_m)/2

* ----------------------------------------------------------------------------
* Sum coefficients, each against a zero-input cycle
* ----------------------------------------------------------------------------
* Cycles 1 and 5 differ only in V2, by three steps. Cycles 5 and 6 differ
* in V1 and by one step of V2. Cycle 7 is the reference for the taps.
let d1  = sb1 - sa1
let d5  = sb5 - sa5
let d6  = sb6 - sa6
let d7  = sb7 - sa7
let integrator  = (d5 - d1)/(vc5 - vc1)
let feedforward = (d5 - d6 + integrator*(vc6 - vc5))/u1
let d8 = sb8 - sa8 - integrator*(vc8 - vc7)
let tap1 = (d7 - d8)/(2*v(vdd)[0])
let d9 = sb9 - sa9 - integrator*(vc9 - vc7)
let tap2 = (d7 - d9)/(2*v(vdd)[0])
let d10 = sb10 - sa10 - integrator*(vc10 - vc7)
let tap3 = (d7 - d10)/(2*v(vdd)[0])
let d11 = sb11 - sa11 - integrator*(vc11 - vc7)
let tap4 = (d7 - d11)/(2*v(vdd)[0])

let ratio_a  = integrator*ratio*step_gain/feedforward
let ratio_g1 = tap1/feedforward
let ratio_g2 = tap2/feedforward
let ratio_g3 = tap3/feedforward
let ratio_g4 = tap4/feedforward
let errors = vector(5)
let errors[0] = abs(100*(ratio_a/0.22 - 1))
let errors[1] = abs(100*(ratio_g1/0.0670 - 1))
let errors[2] = abs(100*(ratio_g2/0.0544 - 1))
let errors[3] = abs(100*(ratio_g3/0.0347 - 1))
let errors[4] = abs(100*(ratio_g4/0.0080 - 1))
let sum_error_pct = vecmax(errors)

echo "step_gain = $&step_gain"
echo "step_error_pct = $&step_error_pct"
echo "step_offset_mv = $&step_offset_mv"
echo "feedforward_gain = $&feedforward"
echo "ratio_a = $&ratio_a"
echo "ratio_g1 = $&ratio_g1"
echo "ratio_g2 = $&ratio_g2"
echo "ratio_g3 = $&ratio_g3"
echo "ratio_g4 = $&ratio_g4"
echo "sum_error_pct = $&sum_error_pct"
.endc
.end
