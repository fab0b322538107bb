v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fir_dac.sch    break-before-make DAC switch drivers} 0 -440 0 0 0.4 0.4 {}
C {iopin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=B1}
C {ipin.sym} 0 -320 0 0 {name=p4 lab=B2}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=B3}
C {ipin.sym} 0 -280 0 0 {name=p6 lab=B4}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=B1B}
C {ipin.sym} 0 -240 0 0 {name=p8 lab=B2B}
C {ipin.sym} 0 -220 0 0 {name=p9 lab=B3B}
C {ipin.sym} 0 -200 0 0 {name=p10 lab=B4B}
C {opin.sym} 0 -180 0 0 {name=p11 lab=S1}
C {opin.sym} 0 -160 0 0 {name=p12 lab=S2}
C {opin.sym} 0 -140 0 0 {name=p13 lab=S3}
C {opin.sym} 0 -120 0 0 {name=p14 lab=S4}
C {opin.sym} 0 -100 0 0 {name=p15 lab=J1}
C {opin.sym} 0 -80 0 0 {name=p16 lab=J2}
C {opin.sym} 0 -60 0 0 {name=p17 lab=J3}
C {opin.sym} 0 -40 0 0 {name=p18 lab=J4}
T {S follows the tap bit and J its inverse. Each waits until the other's gate has been low for a delay,} 200 -100 0 0 0.25 0.25 {}
T {taken from the gate line itself, so wiring on the line cannot eat the gap.} 200 -70 0 0 0.25 0.25 {}
T {Tap 1} 200 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 0 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 -20 0 0 {name=l1 lab=B1B}
C {lab_pin.sym} 200 20 0 0 {name=l2 lab=BUSY_J1}
C {lab_pin.sym} 320 0 0 1 {name=l3 lab=S1}
T {two switch gates and 30 fF} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 200 0 0 {name=xj1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 180 0 0 {name=l4 lab=B1}
C {lab_pin.sym} 200 220 0 0 {name=l5 lab=BUSY_S1}
C {lab_pin.sym} 320 200 0 1 {name=l6 lab=J1}
T {one switch gate and 30 fF} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=S1}
C {lab_pin.sym} 720 -30 0 1 {name=l8 lab=SLOW_S1}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l10 lab=VSS}
T {minimum, the fast edge is not timed} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MPS1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l11 lab=S1}
C {lab_pin.sym} 720 90 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 720 150 0 1 {name=l13 lab=SLOW_S1}
C {lab_pin.sym} 720 120 0 1 {name=l14 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 820 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 60 0 0 {name=xbusy_s1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 60 0 0 {name=l15 lab=SLOW_S1}
C {lab_pin.sym} 1040 60 0 1 {name=l16 lab=BUSY_S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNJ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l17 lab=J1}
C {lab_pin.sym} 1320 -30 0 1 {name=l18 lab=SLOW_J1}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=VSS}
T {minimum, the fast edge is not timed} 1420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=MPJ1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 120 0 0 {name=l21 lab=J1}
C {lab_pin.sym} 1320 90 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1320 150 0 1 {name=l23 lab=SLOW_J1}
C {lab_pin.sym} 1320 120 0 1 {name=l24 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 1420 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 60 0 0 {name=xbusy_j1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 60 0 0 {name=l25 lab=SLOW_J1}
C {lab_pin.sym} 1640 60 0 1 {name=l26 lab=BUSY_J1}
T {Tap 2} 200 360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 400 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 380 0 0 {name=l27 lab=B2B}
C {lab_pin.sym} 200 420 0 0 {name=l28 lab=BUSY_J2}
C {lab_pin.sym} 320 400 0 1 {name=l29 lab=S2}
T {two switch gates and 30 fF} 340 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 600 0 0 {name=xj2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 580 0 0 {name=l30 lab=B2}
C {lab_pin.sym} 200 620 0 0 {name=l31 lab=BUSY_S2}
C {lab_pin.sym} 320 600 0 1 {name=l32 lab=J2}
T {one switch gate and 30 fF} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l33 lab=S2}
C {lab_pin.sym} 720 370 0 1 {name=l34 lab=SLOW_S2}
C {lab_pin.sym} 720 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l36 lab=VSS}
T {minimum, the fast edge is not timed} 820 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MPS2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 520 0 0 {name=l37 lab=S2}
C {lab_pin.sym} 720 490 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 720 550 0 1 {name=l39 lab=SLOW_S2}
C {lab_pin.sym} 720 520 0 1 {name=l40 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 820 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 460 0 0 {name=xbusy_s2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 460 0 0 {name=l41 lab=SLOW_S2}
C {lab_pin.sym} 1040 460 0 1 {name=l42 lab=BUSY_S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNJ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l43 lab=J2}
C {lab_pin.sym} 1320 370 0 1 {name=l44 lab=SLOW_J2}
C {lab_pin.sym} 1320 430 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l46 lab=VSS}
T {minimum, the fast edge is not timed} 1420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MPJ2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 520 0 0 {name=l47 lab=J2}
C {lab_pin.sym} 1320 490 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1320 550 0 1 {name=l49 lab=SLOW_J2}
C {lab_pin.sym} 1320 520 0 1 {name=l50 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 1420 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 460 0 0 {name=xbusy_j2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 460 0 0 {name=l51 lab=SLOW_J2}
C {lab_pin.sym} 1640 460 0 1 {name=l52 lab=BUSY_J2}
T {Tap 3} 200 760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 800 0 0 {name=xs3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 780 0 0 {name=l53 lab=B3B}
C {lab_pin.sym} 200 820 0 0 {name=l54 lab=BUSY_J3}
C {lab_pin.sym} 320 800 0 1 {name=l55 lab=S3}
T {two switch gates and 30 fF} 340 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 1000 0 0 {name=xj3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 980 0 0 {name=l56 lab=B3}
C {lab_pin.sym} 200 1020 0 0 {name=l57 lab=BUSY_S3}
C {lab_pin.sym} 320 1000 0 1 {name=l58 lab=J3}
T {one switch gate and 30 fF} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l59 lab=S3}
C {lab_pin.sym} 720 770 0 1 {name=l60 lab=SLOW_S3}
C {lab_pin.sym} 720 830 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l62 lab=VSS}
T {minimum, the fast edge is not timed} 820 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 920 0 0 {name=MPS3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 920 0 0 {name=l63 lab=S3}
C {lab_pin.sym} 720 890 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 720 950 0 1 {name=l65 lab=SLOW_S3}
C {lab_pin.sym} 720 920 0 1 {name=l66 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 820 910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 860 0 0 {name=xbusy_s3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 860 0 0 {name=l67 lab=SLOW_S3}
C {lab_pin.sym} 1040 860 0 1 {name=l68 lab=BUSY_S3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNJ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l69 lab=J3}
C {lab_pin.sym} 1320 770 0 1 {name=l70 lab=SLOW_J3}
C {lab_pin.sym} 1320 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l72 lab=VSS}
T {minimum, the fast edge is not timed} 1420 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 920 0 0 {name=MPJ3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 920 0 0 {name=l73 lab=J3}
C {lab_pin.sym} 1320 890 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1320 950 0 1 {name=l75 lab=SLOW_J3}
C {lab_pin.sym} 1320 920 0 1 {name=l76 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 1420 910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 860 0 0 {name=xbusy_j3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 860 0 0 {name=l77 lab=SLOW_J3}
C {lab_pin.sym} 1640 860 0 1 {name=l78 lab=BUSY_J3}
T {Tap 4} 200 1160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 1200 0 0 {name=xs4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 1180 0 0 {name=l79 lab=B4B}
C {lab_pin.sym} 200 1220 0 0 {name=l80 lab=BUSY_J4}
C {lab_pin.sym} 320 1200 0 1 {name=l81 lab=S4}
T {two switch gates and 30 fF} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 1400 0 0 {name=xj4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 1380 0 0 {name=l82 lab=B4}
C {lab_pin.sym} 200 1420 0 0 {name=l83 lab=BUSY_S4}
C {lab_pin.sym} 320 1400 0 1 {name=l84 lab=J4}
T {one switch gate and 30 fF} 340 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1200 0 0 {name=l85 lab=S4}
C {lab_pin.sym} 720 1170 0 1 {name=l86 lab=SLOW_S4}
C {lab_pin.sym} 720 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l88 lab=VSS}
T {minimum, the fast edge is not timed} 820 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1320 0 0 {name=MPS4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1320 0 0 {name=l89 lab=S4}
C {lab_pin.sym} 720 1290 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 720 1350 0 1 {name=l91 lab=SLOW_S4}
C {lab_pin.sym} 720 1320 0 1 {name=l92 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 820 1310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 1260 0 0 {name=xbusy_s4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 1260 0 0 {name=l93 lab=SLOW_S4}
C {lab_pin.sym} 1040 1260 0 1 {name=l94 lab=BUSY_S4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MNJ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1200 0 0 {name=l95 lab=J4}
C {lab_pin.sym} 1320 1170 0 1 {name=l96 lab=SLOW_J4}
C {lab_pin.sym} 1320 1230 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=l98 lab=VSS}
T {minimum, the fast edge is not timed} 1420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=MPJ4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 0 {name=l99 lab=J4}
C {lab_pin.sym} 1320 1290 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1320 1350 0 1 {name=l101 lab=SLOW_J4}
C {lab_pin.sym} 1320 1320 0 1 {name=l102 lab=VDD}
T {0.15/2 um: about 0.6 ns at fast_cold} 1420 1310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1260 0 0 {name=xbusy_j4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 1260 0 0 {name=l103 lab=SLOW_J4}
C {lab_pin.sym} 1640 1260 0 1 {name=l104 lab=BUSY_J4}
