v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    bias mirror and reference divider} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -380 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 0 -360 0 0 {name=p4 lab=IB1}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=IB2}
C {opin.sym} 0 -320 0 0 {name=p6 lab=VCM1}
C {opin.sym} 0 -300 0 0 {name=p7 lab=VREF2}

T {IBIAS mirror} 160 -220 0 0 0.3 0.3 {}
T {long devices, 1:1, for matching and output resistance} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l5 lab=IB1}
C {lab_pin.sym} 330 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 370 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=IB2}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {gate filter against coupling from the logic} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 600 180 0 1 {name=l14 lab=VSS}

T {Reference string} 760 -220 0 0 0.3 0.3 {}
T {six rhigh units of 370 kOhm: 0.54 uA, taps at 1/2 and 1/3 of VDD} 760 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -100 0 0 {name=RD6 w=2e-6 l=522e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 800 -70 0 1 {name=l16 lab=D5}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RD5 w=2e-6 l=522e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=D5}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=D4}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=RD4 w=2e-6 l=522e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l19 lab=D4}
C {lab_pin.sym} 800 130 0 1 {name=l20 lab=VCM1}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RD3 w=2e-6 l=522e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l21 lab=VCM1}
C {lab_pin.sym} 800 230 0 1 {name=l22 lab=VREF2}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RD2 w=2e-6 l=522e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l23 lab=VREF2}
C {lab_pin.sym} 800 330 0 1 {name=l24 lab=D1}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RD1 w=2e-6 l=522e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l25 lab=D1}
C {lab_pin.sym} 800 430 0 1 {name=l26 lab=VSS}
T {decoupling against the switched-capacitor charge of each cycle} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CREF model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l27 lab=VREF2}
C {lab_pin.sym} 1000 230 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=CCM model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
T {12 pF: the CMFB pair's gate charge moved VCM1 10 mV a cycle with 2.4 pF} 1060 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 170 0 1 {name=l29 lab=VCM1}
C {lab_pin.sym} 1100 230 0 1 {name=l30 lab=VSS}
