v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2.sch    single-stage second integrator amplifier} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=IB}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=INP}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=INM}
C {opin.sym} 0 -140 0 0 {name=p6 lab=OUT}
T {bias diode, sized as the tail for a 1:1 mirror} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 220 -80 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -20 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 220 -50 0 1 {name=l4 lab=VDD}
T {tail, two units for 2 IB so that V2 settles in P1 at slow_hot; W/L 2 keeps VDSAT near 0.1 V against 0.27 V of VSD} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 0 {name=M2 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -50 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 620 -80 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 620 -20 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 620 -50 0 1 {name=l8 lab=VDD}
T {input pair in weak inversion, body at the tail for VSG headroom at VDD/3} 240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M3 l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 220 170 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=MIRROR}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M4 l=2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l13 lab=INM}
C {lab_pin.sym} 620 170 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=TAIL}
T {mirror load, four in series because a single long NMOS here has gm/gds near 30} 240 420 0 0 0.2 0.2 {}
T {4/4 um segments keep the stack out of triode down to 0.15 V of output} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M5 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l17 lab=MIRROR}
C {lab_pin.sym} 220 470 0 1 {name=l18 lab=MIRROR}
C {lab_pin.sym} 220 530 0 1 {name=l19 lab=MIRROR_A}
C {lab_pin.sym} 220 500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M6 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l21 lab=MIRROR}
C {lab_pin.sym} 220 570 0 1 {name=l22 lab=MIRROR_A}
C {lab_pin.sym} 220 630 0 1 {name=l23 lab=MIRROR_B}
C {lab_pin.sym} 220 600 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M7 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l25 lab=MIRROR}
C {lab_pin.sym} 220 670 0 1 {name=l26 lab=MIRROR_B}
C {lab_pin.sym} 220 730 0 1 {name=l27 lab=MIRROR_C}
C {lab_pin.sym} 220 700 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M8 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l29 lab=MIRROR}
C {lab_pin.sym} 220 770 0 1 {name=l30 lab=MIRROR_C}
C {lab_pin.sym} 220 830 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M9 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l33 lab=MIRROR}
C {lab_pin.sym} 620 470 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 620 530 0 1 {name=l35 lab=OUT_A}
C {lab_pin.sym} 620 500 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M10 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l37 lab=MIRROR}
C {lab_pin.sym} 620 570 0 1 {name=l38 lab=OUT_A}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=OUT_B}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M11 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l41 lab=MIRROR}
C {lab_pin.sym} 620 670 0 1 {name=l42 lab=OUT_B}
C {lab_pin.sym} 620 730 0 1 {name=l43 lab=OUT_C}
C {lab_pin.sym} 620 700 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M12 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l45 lab=MIRROR}
C {lab_pin.sym} 620 770 0 1 {name=l46 lab=OUT_C}
C {lab_pin.sym} 620 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l48 lab=VSS}
