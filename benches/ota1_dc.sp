ota1_dc
* ============================================================================
* ota1_dc.sp    first OTA gain, output common mode, headroom
* ============================================================================

* supply and bias
Vdd    vdd  0    {vdd}
Ibias  ib   0    {ibias}

* output common-mode target, 600 kOhm divider
Rvcmt  vdd  vcm  1.2meg
Rvcmb  vcm  0    1.2meg

* bridge common mode, 0.36 VDD at -40 C to 0.27 VDD at 125 C
Bbcm   bcm  0    v = v(vdd)*(0.32 - 5.5e-4*(temper - 27))

* output difference servo
* The servo pole sits near 1e-10 Hz, so it holds the operating point and is
* gone at the 0.1 Hz where the gain is read.
Eservo sv   0    outm outp 100
Rservo sv   svf  1e9
Cservo svf  0    1

* bridge Thevenin sources with the servo correction and the test signal
Ethp   thp  bcm  svf 0  0.5
Ethm   thm  bcm  svf 0 -0.5
Vinp   xp   thp  dc 0 ac 0.5
Vinm   xm   thm  dc 0 ac 0.5 180
Rbp    xp   inp  37k
Rbm    xm   inm  37k

* integrating capacitors, 54 pF per side, and output loads
Xc1p   outm inp  cap_cmim w=189.7u l=189.7u m=1
Xc1m   outp inm  cap_cmim w=189.7u l=189.7u m=1
Clp    outp 0    0.6p
Clm    outm 0    0.6p

Xdut   vdd 0 ib inp inm outp outm vcm ota1

* reset switches of the modulator, open until the RST_N-low case
Xrsto  vdd 0 outp outm en enb tgate
Xrsti  vdd 0 inp  inm  en enb tgate
Ven    en   0    dc 0
Venb   enb  0    dc {vdd}

.control
op
let vod_mv = 1e3*(v(outp) - v(outm))
let ocm_mv = 1e3*((v(outp) + v(outm))/2 - v(vcm))
let vos_mv = 1e3*(v(inm) - v(inp))

* headroom of the input pair and tail
let vds  = vector(3)
let vdss = vector(3)
let vds[0]  = @n.xdut.xm1.nsg13_lv_pmos[vds]
let vds[1]  = @n.xdut.xm2.nsg13_lv_pmos[vds]
let vds[2]  = @n.xdut.xmt.nsg13_lv_pmos[vds]
let vdss[0] = @n.xdut.xm1.nsg13_lv_pmos[vdss]
let vdss[1] = @n.xdut.xm2.nsg13_lv_pmos[vdss]
let vdss[2] = @n.xdut.xmt.nsg13_lv_pmos[vdss]
let sat_mv = 1e3*vecmin(vds - vdss)
echo "servoed output difference $&vod_mv mV"
echo "input offset $&vos_mv mV"
echo "VDS of M1 M2 MT $&vds V"
echo "VDSAT of M1 M2 MT $&vdss V"

* gain at the servoed point
ac lin 1 0.1 0.1
let gain = mag((v(outp) - v(outm))/(v(inp) - v(inm)))
let gain_db = db(gain)
set gain_text = "$&gain_db"

* RST_N low: outputs shorted to each other and X to Y, as in the modulator
let supply = op1.v(vdd)
alter ven dc = $&supply
alter venb dc = 0
op
let reset_ocm_mv = 1e3*((v(outp) + v(outm))/2 - v(vcm))
let reset_vds  = vector(3)
let reset_vdss = vector(3)
let reset_vds[0]  = @n.xdut.xm1.nsg13_lv_pmos[vds]
let reset_vds[1]  = @n.xdut.xm2.nsg13_lv_pmos[vds]
let reset_vds[2]  = @n.xdut.xmt.nsg13_lv_pmos[vds]
let reset_vdss[0] = @n.xdut.xm1.nsg13_lv_pmos[vdss]
let reset_vdss[1] = @n.xdut.xm2.nsg13_lv_pmos[vdss]
let reset_vdss[2] = @n.xdut.xmt.nsg13_lv_pmos[vdss]
let reset_sat_mv = 1e3*vecmin(reset_vds - reset_vdss)
let reset_vid_mv = 1e3*(v(inm) - v(inp))
let reset_en = v(en)
echo "reset: switch enable $&reset_en V, input difference $&reset_vid_mv mV"
echo "reset: VDS of M1 M2 MT $&reset_vds V"

* checks before any figure is printed
let bad = 0
if vecmin(reset_vdss) le 0.02 or vecmax(reset_vdss) ge 0.5
  echo "error: VDSAT in reset outside 20 to 500 mV"
  let bad = 1
end
if abs(op1.vod_mv) ge 1
  echo "error: servo left $&op1.vod_mv mV across the outputs"
  let bad = 1
end
if vecmin(op1.vdss) le 0.02 or vecmax(op1.vdss) ge 0.5
  echo "error: VDSAT outside 20 to 500 mV"
  let bad = 1
end
if bad
  quit 1
end
let ocm_error_mv = abs(op1.ocm_mv)
let saturation_mv = op1.sat_mv
let reset_ocm_error_mv = abs(reset_ocm_mv)
let reset_saturation_mv = reset_sat_mv
echo "gain_db = $gain_text"
echo "ocm_error_mv = $&ocm_error_mv"
echo "saturation_mv = $&saturation_mv"
echo "reset_ocm_error_mv = $&reset_ocm_error_mv"
echo "reset_saturation_mv = $&reset_saturation_mv"
.endc
.end
