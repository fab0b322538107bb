* ============================================================================
* sc_integrator.spice    switched-capacitor integrator and quantizer sum
* ============================================================================
* cap_cmim PLUS is the top plate. Every bottom plate (MINUS) sits on a driven
* node, so its larger parasitic never loads INM, SP or SM.

.subckt sc_integrator VDD VSS IB V1P V1M VREF2 P0 P0B P1 P1B EV EVB RST RSTB
+ B1 B2 B3 B4 B1B B2B B3B B4B SP SM V2

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
Xamp       VDD VSS IB VREF2 INM V2 ota2

* sample in P0, integrate in P1
* Cs is drawn 98.5 fF because the switch junctions on plate b add about
* 1.5 fF to the charge that each sample moves.
Xcs        CSB CSA cap_cmim     w=8.05u  l=8.05u
Xsample_a  VDD VSS V1P   CSA P0 P0B tgate
Xsample_b  VDD VSS V1M   CSB P0 P0B tgate
Xdump_a    VDD VSS VREF2 CSA P1 P1B tgate
Xdump_b    VDD VSS CSB   INM P1 P1B tgate

* C2 1.6 pF, bottom plate on the amplifier output
Xc2        INM V2 cap_cmim      w=32.61u l=32.61u
Xreset     VDD VSS INM   V2  RST RSTB tgate

* ----------------------------------------------------------------------------
* Sum nodes held at VREF2 through P0 and P1
* ----------------------------------------------------------------------------
Xhold_p0   VDD VSS VREF2 SP  P0 P0B tgate
Xhold_p1   VDD VSS VREF2 SP  P1 P1B tgate
Xhold_m0   VDD VSS VREF2 SM  P0 P0B tgate
Xhold_m1   VDD VSS VREF2 SM  P1 P1B tgate

* ----------------------------------------------------------------------------
* Integrator term, C_A 1.76 pF
* ----------------------------------------------------------------------------
* The SM copy steps from VREF2 to VREF2 through the same pair of switches, so
* both sum nodes carry equal capacitance and equal charge injection.
Xca_p      SP  AP  cap_cmim     w=34.2u  l=34.2u
Xca_p_rest VDD VSS VREF2 AP  EVB EV tgate
Xca_p_step VDD VSS V2    AP  EV  EVB tgate
Xca_m      SM  AM  cap_cmim     w=34.2u  l=34.2u
Xca_m_rest VDD VSS VREF2 AM  EVB EV tgate
Xca_m_step VDD VSS VREF2 AM  EV  EVB tgate

* ----------------------------------------------------------------------------
* Feedforward term, C_F 0.25 pF per side
* ----------------------------------------------------------------------------
* Each plate rests on the opposite output of ota1 and steps to its own, so a
* side moves by the whole of V1P - V1M and no charge is drawn from VCM1.
* Two 0.25 pF caps give the weight of 0.5 pF stepped from the common mode.
Xcf_p      SP  FP  cap_cmim     w=12.86u l=12.86u
Xcf_p_rest VDD VSS V1M   FP  EVB EV tgate
Xcf_p_step VDD VSS V1P   FP  EV  EVB tgate
Xcf_m      SM  FM  cap_cmim     w=12.86u l=12.86u
Xcf_m_rest VDD VSS V1P   FM  EVB EV tgate
Xcf_m_step VDD VSS V1M   FM  EV  EVB tgate

* ----------------------------------------------------------------------------
* FIR compensation, C_gk 33.5, 27.2, 17.4 and 4.0 fF
* ----------------------------------------------------------------------------
* A tap at 1 lifts SM and a tap at 0 lifts SP, each by C_gk VDD over the
* node's total capacitance. The NOR of the inverse bit and EVB is the bit
* gated by EV.
Xdrive_m1  GM1 B1B EVB VDD VSS sg13g2_nor2_1
Xdrive_m2  GM2 B2B EVB VDD VSS sg13g2_nor2_1
Xdrive_m3  GM3 B3B EVB VDD VSS sg13g2_nor2_1
Xdrive_m4  GM4 B4B EVB VDD VSS sg13g2_nor2_1
Xdrive_p1  GP1 B1  EVB VDD VSS sg13g2_nor2_1
Xdrive_p2  GP2 B2  EVB VDD VSS sg13g2_nor2_1
Xdrive_p3  GP3 B3  EVB VDD VSS sg13g2_nor2_1
Xdrive_p4  GP4 B4  EVB VDD VSS sg13g2_nor2_1

Xcg_m1     SM  GM1 cap_cmim     w=4.67u  l=4.67u
Xcg_m2     SM  GM2 cap_cmim     w=4.21u  l=4.21u
Xcg_m3     SM  GM3 cap_cmim     w=3.35u  l=3.35u
Xcg_m4     SM  GM4 cap_cmim     w=1.58u  l=1.58u
Xcg_p1     SP  GP1 cap_cmim     w=4.67u  l=4.67u
Xcg_p2     SP  GP2 cap_cmim     w=4.21u  l=4.21u
Xcg_p3     SP  GP3 cap_cmim     w=3.35u  l=3.35u
Xcg_p4     SP  GP4 cap_cmim     w=1.58u  l=1.58u

.ends sc_integrator
