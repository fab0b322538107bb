comparator resolve time and polarity
* ============================================================================
* comparator.sp    resolve time and polarity at 1 mV
* ============================================================================

* ----------------------------------------------------------------------------
* Comparator, supply and clock
* ----------------------------------------------------------------------------
Xdut   vdd 0 clk inp inm outp outm comparator
Vdd    vdd 0 {vdd}
Vclk   clkd 0 PULSE(0 {vdd} 1.5u 2n 2n 498n 2u)
Rclk   clkd clk 1k

* ----------------------------------------------------------------------------
* Inputs at VDD/3, alternating 1 mV, each through the floating sum node
* ----------------------------------------------------------------------------
* The sum nodes float on about 2.5 pF in the converter, so each input sees
* that capacitance behind 100 kOhm and takes the comparator's kickback.
Vp     inpd 0 PWL(0 {vdd/3-0.5m} 2.1u {vdd/3-0.5m} 2.11u {vdd/3+0.5m} 4.1u {vdd/3+0.5m} 4.11u {vdd/3-0.5m} 6.1u {vdd/3-0.5m} 6.11u {vdd/3+0.5m})
Vm     inmd 0 PWL(0 {vdd/3+0.5m} 2.1u {vdd/3+0.5m} 2.11u {vdd/3-0.5m} 4.1u {vdd/3-0.5m} 4.11u {vdd/3+0.5m} 6.1u {vdd/3+0.5m} 6.11u {vdd/3-0.5m})
Rp     inpd inp 100k
Rm     inmd inm 100k
Cp     inp 0 2.5p
Cm     inm 0 2.5p
Cop    outp 0 5f
Com    outm 0 5f

.tran 1n 9.6u
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outm) i(vdd)
run

* ----------------------------------------------------------------------------
* Resolve times from the clock edge to the latch output
* ----------------------------------------------------------------------------
let clkn  = v(clk)/v(vdd)
let outpn = v(outp)/v(vdd)
let outmn = v(outm)/v(vdd)
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t2 trig clkn val=0.5 td=3.4u rise=1 targ outpn val=0.5 td=3.4u rise=1
meas tran t3 trig clkn val=0.5 td=5.4u rise=1 targ outmn val=0.5 td=5.4u rise=1
meas tran t4 trig clkn val=0.5 td=7.4u rise=1 targ outpn val=0.5 td=7.4u rise=1

* ----------------------------------------------------------------------------
* Decisions, read at the end of each evaluation
* ----------------------------------------------------------------------------
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
meas tran d1 find outpn at=1.99u
meas tran d2 find outpn at=3.99u
meas tran d3 find outpn at=5.99u
meas tran d4 find outpn at=7.99u
let errors = (d1 gt 0.5) + (d2 lt 0.5) + (d3 gt 0.5) + (d4 lt 0.5)

let charge = -1
meas tran charge integ i(vdd) from=1.5u to=9.5u

if t2 lt 0 or t3 lt 0 or t4 lt 0 or d1 lt 0 or d2 lt 0 or d3 lt 0 or d4 lt 0 or charge eq -1
  echo "a comparator measure failed"
  quit 1
end

let worst = t2
if t3 gt worst
  let worst = t3
end
if t4 gt worst
  let worst = t4
end
let resolve_ns = worst*1e9
let current_ua = -charge/8u*1e6
echo "resolve_ns = $&resolve_ns"
echo "decision_errors = $&errors"
echo "current_ua = $&current_ua"
.endc
.end
