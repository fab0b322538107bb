* ============================================================================
* modulator.spice    second-order CT delta-sigma modulator with FIR-DAC
* ============================================================================

.subckt modulator VDD VSS RST_N IBIAS TRIM0 TRIM1 TRIM2 E0_N E1_N E3_N EV_N
+ B1 B2 B3 B4 B1B B2B B3B B4B DECISION V1P V1M V2

* ----------------------------------------------------------------------------
* Bias and references
* ----------------------------------------------------------------------------
Xbias VDD VSS IBIAS IB1 IB2 VCM1 VREF2 bias

* ----------------------------------------------------------------------------
* Bridge with the embedded DAC
* ----------------------------------------------------------------------------
* A TRIM bit of 1 puts its segment in, so the shorting switch gets its inverse.
Xtrim0 TS0 TRIM0 VDD VSS sg13g2_inv_1
Xtrim1 TS1 TRIM1 VDD VSS sg13g2_inv_1
Xtrim2 TS2 TRIM2 VDD VSS sg13g2_inv_1
Xcore  VDD VSS X Y TS0 TS1 TS2 S1 S2 S3 S4 J1 J2 J3 J4 VT bridge_core

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------
* X takes the DAC current, so it goes to the inverting input: a tap that
* turns on pulls V1P down and V1 = V1P - V1M falls.
Xota1 VDD VSS IB1 Y X V1P V1M VCM1 ota1

* 54 pF a side: the swing of V1 after reset release goes as 1/C1, and at
* fast_hot it reached 387 mV with 36 pF
Xc1p  V1P X cap_cmim w=189.7e-6 l=189.7e-6 m=1
Xc1m  V1M Y cap_cmim w=189.7e-6 l=189.7e-6 m=1

* Reset is differential. Shorting each C1 instead would tie ota1's outputs
* to the bridge common mode against its CMFB.
Xrst1  VDD VSS V1P V1M RST RSTB tgate
Xrstxy VDD VSS X   Y   RST RSTB tgate

* ----------------------------------------------------------------------------
* Second integrator, passive sum and quantizer
* ----------------------------------------------------------------------------
Xsc  VDD VSS IB2 V1P V1M VREF2 P0 P0B P1 P1B EV EVB RST RSTB B1 B2 B3 B4 B1B B2B B3B B4B
+    SP SM V2 sc_integrator
Xcmp VDD VSS P3 SP SM DECISION DECISIONB comparator

* ----------------------------------------------------------------------------
* Phase and DAC drivers
* ----------------------------------------------------------------------------
* The sequencer's enables and taps arrive from the logic; these cells make the
* non-overlap and break-before-make and drive the switch gates.
Xphase VDD VSS E0_N E1_N E3_N EV_N P0 P0B P1 P1B P3 EV EVB phase_gen
Xfir   VDD VSS B1 B2 B3 B4 B1B B2B B3B B4B S1 S2 S3 S4 J1 J2 J3 J4 fir_dac

* reset, active high, for the integrator switches
Xrstn RST  RST_N VDD VSS sg13g2_inv_1
Xrstp RSTB RST   VDD VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* 10 pF holds the logic's switching charge off the bridge supply.
Xdecap VDD VSS cap_cmim w=81.6e-6 l=81.6e-6 m=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Routes between blocks, 2 fF per 10 um: ota1 to the SC stage, the phase
* gate lines, and 100 um from the core's edge to ota1 (X, Y) and to fir_dac
* (the DAC gates). The wiring inside the core is in its extracted netlist.
Cwx  X   VSS 20f
Cwy  Y   VSS 20f
Cws1 S1  VSS 20f
Cws2 S2  VSS 20f
Cws3 S3  VSS 20f
Cws4 S4  VSS 20f
Cwj1 J1  VSS 20f
Cwj2 J2  VSS 20f
Cwj3 J3  VSS 20f
Cwj4 J4  VSS 20f
Cw1p V1P VSS 40f
Cw1m V1M VSS 40f
Cwsp SP  VSS 10f
Cwsm SM  VSS 10f
Cwp0 P0  VSS 30f
Cwq0 P0B VSS 30f
Cwp1 P1  VSS 30f
Cwq1 P1B VSS 30f
Cwev EV  VSS 40f
Cwew EVB VSS 40f
Cwp3 P3  VSS 10f
.ends modulator

