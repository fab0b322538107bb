ota2 loop gain in the integrating phase
* ============================================================================
* ota2_loop.sp    second integrator loop gain in P1
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and references
* ----------------------------------------------------------------------------
Vdd        vdd 0 {vdd}
Iib        ib 0 {ibias}
Vref2_src  vref2s 0 {vdd/3}
Rref2      vref2s vref2 1k
Cref2      vref2 0 10p
Vcm1_src   vcm1s 0 {vdd/2}
Rcm1       vcm1s vcm1 1k
Ccm1       vcm1 0 10p

* ----------------------------------------------------------------------------
* Integrator in P1
* ----------------------------------------------------------------------------
* The loop is broken by a series source at the amplifier's gate, where the
* gate capacitance is small against C2 and Cs.
Xamp       vdd 0 ib vref2 gate v2 ota2
Vinj       gate fb DC 0 AC 1

Xcs        csb csa cap_cmim w=8.05u l=8.05u
Xsample_a  vdd 0 vcm1  csa 0 vdd tgate
Xsample_b  vdd 0 vcm1  csb 0 vdd tgate
Xdump_a    vdd 0 vref2 csa vdd 0 tgate
Xdump_b    vdd 0 csb   fb  vdd 0 tgate
Xc2        fb v2 cap_cmim w=32.61u l=32.61u
Xreset     vdd 0 fb    v2  0 vdd tgate

* ----------------------------------------------------------------------------
* Output load, C_A through its step switch and estimated wiring
* ----------------------------------------------------------------------------
Xca_step   vdd 0 v2 ca vdd 0 tgate
Xca        vref2 ca cap_cmim w=34.2u l=34.2u
Cwire_v2   v2 0 50f
Cwire_fb   fb 0 10f

* ----------------------------------------------------------------------------
* DC servo, testbench only
* ----------------------------------------------------------------------------
* 100 MOhm across C2 sets the output at VREF2 plus the offset and leaves the
* loop untouched above 10 kHz. A larger value lets the switch leakage at
* 125 C pull the output off its operating point.
Rservo     v2 fb 100meg

.control
set num_threads=1
op
let output_offset_mv = (v(v2) - v(vref2))*1e3
echo "output_offset_mv = $&output_offset_mv"
if abs(output_offset_mv) gt 150
  echo "servo left the output off its operating point"
  quit 1
end
ac dec 40 10 1g

let loop   = -v(fb)/v(gate)
let gain   = db(loop)
let phase  = 180/pi*cph(loop)

let ugf_hz = -1
let ph_ugf = -1000
let gain_lf = -1000
meas ac ugf_hz when gain=0 fall=1
meas ac gain_lf find gain at=100k
if ugf_hz lt 0
  echo "no unity-gain crossing"
  quit 1
end
meas ac ph_ugf find phase at=$&ugf_hz
if ph_ugf eq -1000 or gain_lf eq -1000
  echo "a loop measure failed"
  quit 1
end

let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_100k_db = $&gain_lf"
.endc
.end
