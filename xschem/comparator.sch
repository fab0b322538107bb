v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch    StrongARM comparator with NAND latch} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=INP}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=INM}
C {opin.sym} 0 -140 0 0 {name=p6 lab=OUTP}
C {opin.sym} 0 -120 0 0 {name=p7 lab=OUTM}
T {tail, on while CLK is high} 240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLKB}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {input pair, W L 1 um2 for about 2 mV of offset sigma} 240 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=M2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 220 120 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 220 180 0 1 {name=l7 lab=DP}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=M3 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l9 lab=INM}
C {lab_pin.sym} 620 120 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 620 180 0 1 {name=l11 lab=DM}
C {lab_pin.sym} 620 150 0 1 {name=l12 lab=VDD}
T {cross-coupled pair, small for low clock energy} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l13 lab=XM}
C {lab_pin.sym} 220 270 0 1 {name=l14 lab=DP}
C {lab_pin.sym} 220 330 0 1 {name=l15 lab=XP}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l17 lab=XP}
C {lab_pin.sym} 620 270 0 1 {name=l18 lab=DM}
C {lab_pin.sym} 620 330 0 1 {name=l19 lab=XM}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 450 0 0 {name=l21 lab=XM}
C {lab_pin.sym} 220 420 0 1 {name=l22 lab=XP}
C {lab_pin.sym} 220 480 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l25 lab=XP}
C {lab_pin.sym} 620 420 0 1 {name=l26 lab=XM}
C {lab_pin.sym} 620 480 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 450 0 1 {name=l28 lab=VSS}
T {reset to ground while CLK is low} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l29 lab=CLKB}
C {lab_pin.sym} 220 570 0 1 {name=l30 lab=XP}
C {lab_pin.sym} 220 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l33 lab=CLKB}
C {lab_pin.sym} 620 570 0 1 {name=l34 lab=XM}
C {lab_pin.sym} 620 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l36 lab=VSS}
T {internal nodes reset too, so no memory of the last decision} 240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=l37 lab=CLKB}
C {lab_pin.sym} 220 720 0 1 {name=l38 lab=DP}
C {lab_pin.sym} 220 780 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 750 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l41 lab=CLKB}
C {lab_pin.sym} 620 720 0 1 {name=l42 lab=DM}
C {lab_pin.sym} 620 780 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l44 lab=VSS}
T {clock inverter} 1080 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 0 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 1040 0 0 1 {name=l46 lab=CLKB}
T {active-low set and reset, high while the core resets} 1080 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 150 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 150 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1040 150 0 1 {name=l48 lab=SETB_M}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 300 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 300 0 0 {name=l49 lab=XM}
C {lab_pin.sym} 1040 300 0 1 {name=l50 lab=SETB_P}
T {NAND2 latch holds the decision through reset} 1080 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 450 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 430 0 0 {name=l51 lab=SETB_P}
C {lab_pin.sym} 940 470 0 0 {name=l52 lab=OUTM}
C {lab_pin.sym} 1060 450 0 1 {name=l53 lab=OUTP}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 600 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 580 0 0 {name=l54 lab=SETB_M}
C {lab_pin.sym} 940 620 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 1060 600 0 1 {name=l56 lab=OUTM}
