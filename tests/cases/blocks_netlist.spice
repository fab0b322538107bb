* ============================================================================
* blocks_netlist.spice    linear stand-ins for bridge_core, ota1 and bias
* ============================================================================
* Ru 370 kOhm at 27 C, tap k 1 % per k above it, Rn = Ru/5 and
* Rp = Ru/2.92 (0.84 + 0.04 code), all scaled with the kit's temperature
* coefficients; VT = 0.64 VDD from an ideal source. A joined tap draws nothing.

.param ru = {370e3*rsh_rhigh/1360}
.param rp4 = {370e3/2.92}

.subckt bridge_core VDD VSS X Y TS0 TS1 TS2 S1 S2 S3 S4 J1 J2 J3 J4 VT
Bvt VT VSS v = 0.64*v(VDD,VSS)
Bpx VT X  i = (v(VT)-v(X))/({rp4}*(0.84 + 0.04*((v(TS0)<0.6) + 2*(v(TS1)<0.6) + 4*(v(TS2)<0.6)))*(1 + 3100e-6*(temper-27)))
Bnx X  VSS i = v(X)/({ru/5}*(1 - 2300e-6*(temper-27)))
Bny VT Y  i = (v(VT)-v(Y))/({ru/5}*(1 - 2300e-6*(temper-27)))
Bpy Y  VSS i = v(Y)/({rp4}*(0.84 + 0.04*((v(TS0)<0.6) + 2*(v(TS1)<0.6) + 4*(v(TS2)<0.6)))*(1 + 3100e-6*(temper-27)))
Ba1 VT X  i = (v(S1)>0.6)*(v(VT)-v(X))/({ru*1.01}*(1 - 2300e-6*(temper-27)))
Bb1 Y  VSS i = (v(S1)>0.6)*v(Y)/({ru*1.01}*(1 - 2300e-6*(temper-27)))
Ba2 VT X  i = (v(S2)>0.6)*(v(VT)-v(X))/({ru*1.02}*(1 - 2300e-6*(temper-27)))
Bb2 Y  VSS i = (v(S2)>0.6)*v(Y)/({ru*1.02}*(1 - 2300e-6*(temper-27)))
Ba3 VT X  i = (v(S3)>0.6)*(v(VT)-v(X))/({ru*1.03}*(1 - 2300e-6*(temper-27)))
Bb3 Y  VSS i = (v(S3)>0.6)*v(Y)/({ru*1.03}*(1 - 2300e-6*(temper-27)))
Ba4 VT X  i = (v(S4)>0.6)*(v(VT)-v(X))/({ru*1.04}*(1 - 2300e-6*(temper-27)))
Bb4 Y  VSS i = (v(S4)>0.6)*v(Y)/({ru*1.04}*(1 - 2300e-6*(temper-27)))
Rts0 TS0 VSS 1meg
Rts1 TS1 VSS 1meg
Rts2 TS2 VSS 1meg
Rj1 J1 VSS 1meg
Rj2 J2 VSS 1meg
Rj3 J3 VSS 1meg
Rj4 J4 VSS 1meg
.ends bridge_core

* gain 1500, offset -0.7 mV
.subckt ota1 VDD VSS IB INP INM OUTP OUTM VCM
Bp  OUTP VCM v = 750*(v(INP) - v(INM) + 0.7e-3)
Bm  OUTM VCM v = -750*(v(INP) - v(INM) + 0.7e-3)
Rib IB VDD 1meg
.ends ota1

.subckt bias VDD VSS IBIAS IB1 IB2 VCM1 VREF2
Ecm  VCM1  VSS VDD VSS 0.5
Eref VREF2 VSS VDD VSS 0.3333
Rin  IBIAS VSS 1meg
Rib1 IB1   VSS 1meg
.ends bias

* 1.5 fF/um2
.subckt cap_cmim PLUS MINUS w=1e-6 l=1e-6
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
