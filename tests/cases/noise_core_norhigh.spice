* noise_core_norhigh.spice    bridge core without rhigh
.subckt bias VDD VSS IBIAS
XRD1 VDD IBIAS VSS rhigh w=2u l=522u m=1 b=0
.ends
.subckt bridge_core VDD VSS X Y VT
XR1 VDD VT VSS rsil
+ w=0.5u l=2574u m=1 b=0
XR2 VT X VSS rppd w=2u l=522u m=1 b=0
XM1 X VDD Y VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
Cw1 X VSS 1f
.ends bridge_core
