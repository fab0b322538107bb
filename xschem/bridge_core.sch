v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge_core.sch    bridge with embedded return-to-common-mode DAC} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} 0 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -580 0 0 {name=p3 lab=X}
C {iopin.sym} 0 -560 0 0 {name=p4 lab=Y}
C {ipin.sym} 0 -540 0 0 {name=p5 lab=TS0}
C {ipin.sym} 0 -520 0 0 {name=p6 lab=TS1}
C {ipin.sym} 0 -500 0 0 {name=p7 lab=TS2}
C {ipin.sym} 0 -480 0 0 {name=p8 lab=S1}
C {ipin.sym} 0 -460 0 0 {name=p9 lab=S2}
C {ipin.sym} 0 -440 0 0 {name=p10 lab=S3}
C {ipin.sym} 0 -420 0 0 {name=p11 lab=S4}
C {ipin.sym} 0 -400 0 0 {name=p12 lab=J1}
C {ipin.sym} 0 -380 0 0 {name=p13 lab=J2}
C {ipin.sym} 0 -360 0 0 {name=p14 lab=J3}
C {ipin.sym} 0 -340 0 0 {name=p15 lab=J4}
C {iopin.sym} 0 -320 0 0 {name=p16 lab=VT}

T {Top resistor} 160 -120 0 0 0.3 0.3 {}
T {Lengths include the heads of the layout's folds: 1.336 um a fold for rsil, 0.113 um for rhigh} 160 -260 0 0 0.2 0.2 {}
T {rsil 34.7 kOhm: VT near 0.64 VDD at 27 C} 220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=RS w=0.5e-6 l=2588.696e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=VT}

T {Rp of node X, trim at its X end} 360 -120 0 0 0.3 0.3 {}
T {rsil base 0.84 Rp4 (107 kOhm)} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RPX0 w=0.5e-6 l=8005.376e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=VT}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=PX2}
T {segment 0.16 Rp4, trim bit 2} 420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 100 0 0 {name=RPX3 w=0.5e-6 l=1523.752e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l5 lab=PX2}
C {lab_pin.sym} 400 130 0 1 {name=l6 lab=PX1}
T {segment 0.08 Rp4, trim bit 1} 420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 200 0 0 {name=RPX2 w=0.5e-6 l=761.208e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l7 lab=PX1}
C {lab_pin.sym} 400 230 0 1 {name=l8 lab=PX0}
T {segment 0.04 Rp4, trim bit 0} 420 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 300 0 0 {name=RPX1 w=0.5e-6 l=379.936e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l9 lab=PX0}
C {lab_pin.sym} 400 330 0 1 {name=l10 lab=X}
T {20 um shorting switches: 2 in series stay under 0.4 % of Rp at slow_cold} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MTX2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l11 lab=PX2}
C {lab_pin.sym} 500 100 0 0 {name=l12 lab=TS2}
C {lab_pin.sym} 540 130 0 1 {name=l13 lab=PX1}
C {lab_pin.sym} 540 100 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MTX1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l15 lab=PX1}
C {lab_pin.sym} 500 200 0 0 {name=l16 lab=TS1}
C {lab_pin.sym} 540 230 0 1 {name=l17 lab=PX0}
C {lab_pin.sym} 540 200 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MTX0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l19 lab=PX0}
C {lab_pin.sym} 500 300 0 0 {name=l20 lab=TS0}
C {lab_pin.sym} 540 330 0 1 {name=l21 lab=X}
C {lab_pin.sym} 540 300 0 1 {name=l22 lab=VSS}

T {Rp of node Y, trim at its Y end} 660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=RPY1 w=0.5e-6 l=379.936e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 700 30 0 1 {name=l24 lab=PY0}
C {sg13g2_pr/rsil.sym} 700 100 0 0 {name=RPY2 w=0.5e-6 l=761.208e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 1 {name=l25 lab=PY0}
C {lab_pin.sym} 700 130 0 1 {name=l26 lab=PY1}
C {sg13g2_pr/rsil.sym} 700 200 0 0 {name=RPY3 w=0.5e-6 l=1523.752e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 1 {name=l27 lab=PY1}
C {lab_pin.sym} 700 230 0 1 {name=l28 lab=PY2}
C {sg13g2_pr/rsil.sym} 700 300 0 0 {name=RPY0 w=0.5e-6 l=8005.376e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 270 0 1 {name=l29 lab=PY2}
C {lab_pin.sym} 700 330 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=MTY0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 800 0 0 0 {name=l32 lab=TS0}
C {lab_pin.sym} 840 30 0 1 {name=l33 lab=PY0}
C {lab_pin.sym} 840 0 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=MTY1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 70 0 1 {name=l35 lab=PY0}
C {lab_pin.sym} 800 100 0 0 {name=l36 lab=TS1}
C {lab_pin.sym} 840 130 0 1 {name=l37 lab=PY1}
C {lab_pin.sym} 840 100 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MTY2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l39 lab=PY1}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=TS2}
C {lab_pin.sym} 840 230 0 1 {name=l41 lab=PY2}
C {lab_pin.sym} 840 200 0 1 {name=l42 lab=VSS}

T {Rn of node X, five units to VSS} 960 -220 0 0 0.3 0.3 {}
T {rhigh unit 370 kOhm, 1050 um2 for matching and flicker noise} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RNX1 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l43 lab=NX1}
C {lab_pin.sym} 1000 30 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=RNX2 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l45 lab=NX2}
C {lab_pin.sym} 1100 30 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RNX3 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l47 lab=NX3}
C {lab_pin.sym} 1200 30 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RNX4 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l49 lab=NX4}
C {lab_pin.sym} 1300 30 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=RNX5 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l51 lab=NX5}
C {lab_pin.sym} 1400 30 0 1 {name=l52 lab=VSS}
T {always-on dummies, same size as the DAC switches} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 0 {name=MDX1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l53 lab=X}
C {lab_pin.sym} 960 -100 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1000 -70 0 1 {name=l55 lab=NX1}
C {lab_pin.sym} 1000 -100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=MDX2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -130 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1060 -100 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1100 -70 0 1 {name=l59 lab=NX2}
C {lab_pin.sym} 1100 -100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -100 0 0 {name=MDX3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l61 lab=X}
C {lab_pin.sym} 1160 -100 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1200 -70 0 1 {name=l63 lab=NX3}
C {lab_pin.sym} 1200 -100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -100 0 0 {name=MDX4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l65 lab=X}
C {lab_pin.sym} 1260 -100 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1300 -70 0 1 {name=l67 lab=NX4}
C {lab_pin.sym} 1300 -100 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -100 0 0 {name=MDX5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l69 lab=X}
C {lab_pin.sym} 1360 -100 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1400 -70 0 1 {name=l71 lab=NX5}
C {lab_pin.sym} 1400 -100 0 1 {name=l72 lab=VSS}

T {Rn of node Y, five units from VT} 1560 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RNY1 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l73 lab=VT}
C {lab_pin.sym} 1600 30 0 1 {name=l74 lab=NY1}
C {sg13g2_pr/rhigh.sym} 1700 0 0 0 {name=RNY2 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l75 lab=VT}
C {lab_pin.sym} 1700 30 0 1 {name=l76 lab=NY2}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=RNY3 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l77 lab=VT}
C {lab_pin.sym} 1800 30 0 1 {name=l78 lab=NY3}
C {sg13g2_pr/rhigh.sym} 1900 0 0 0 {name=RNY4 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 1 {name=l79 lab=VT}
C {lab_pin.sym} 1900 30 0 1 {name=l80 lab=NY4}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RNY5 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l81 lab=VT}
C {lab_pin.sym} 2000 30 0 1 {name=l82 lab=NY5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=MDY1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l83 lab=NY1}
C {lab_pin.sym} 1560 100 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 1600 130 0 1 {name=l85 lab=Y}
C {lab_pin.sym} 1600 100 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 100 0 0 {name=MDY2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l87 lab=NY2}
C {lab_pin.sym} 1660 100 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1700 130 0 1 {name=l89 lab=Y}
C {lab_pin.sym} 1700 100 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 100 0 0 {name=MDY3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 70 0 1 {name=l91 lab=NY3}
C {lab_pin.sym} 1760 100 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1800 130 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 1800 100 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 100 0 0 {name=MDY4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l95 lab=NY4}
C {lab_pin.sym} 1860 100 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 1900 130 0 1 {name=l97 lab=Y}
C {lab_pin.sym} 1900 100 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 100 0 0 {name=MDY5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l99 lab=NY5}
C {lab_pin.sym} 1960 100 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2000 130 0 1 {name=l101 lab=Y}
C {lab_pin.sym} 2000 100 0 1 {name=l102 lab=VSS}

T {DAC taps: unit A from VT, unit B to VSS} 2160 -220 0 0 0.3 0.3 {}
T {S on: A feeds X and B drains Y. J on: A and B meet at VT/2, no current into X or Y} 2160 -190 0 0 0.2 0.2 {}
T {4 um switches: 0.3 % of a unit at slow_cold, so Ron and its TC stay small against Ru} 2160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 0 0 0 {name=RA1 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l103 lab=VT}
C {lab_pin.sym} 2200 30 0 1 {name=l104 lab=DA1}
C {sg13g2_pr/rhigh.sym} 2200 300 0 0 {name=RB1 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 270 0 1 {name=l105 lab=DB1}
C {lab_pin.sym} 2200 330 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 100 0 0 {name=MSA1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 70 0 1 {name=l107 lab=DA1}
C {lab_pin.sym} 2260 100 0 0 {name=l108 lab=S1}
C {lab_pin.sym} 2300 130 0 1 {name=l109 lab=X}
C {lab_pin.sym} 2300 100 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 200 0 0 {name=MSB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l111 lab=Y}
C {lab_pin.sym} 2260 200 0 0 {name=l112 lab=S1}
C {lab_pin.sym} 2300 230 0 1 {name=l113 lab=DB1}
C {lab_pin.sym} 2300 200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 150 0 0 {name=MJ1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 120 0 1 {name=l115 lab=DA1}
C {lab_pin.sym} 2360 150 0 0 {name=l116 lab=J1}
C {lab_pin.sym} 2400 180 0 1 {name=l117 lab=DB1}
C {lab_pin.sym} 2400 150 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2500 0 0 0 {name=RA2 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l119 lab=VT}
C {lab_pin.sym} 2500 30 0 1 {name=l120 lab=DA2}
C {sg13g2_pr/rhigh.sym} 2500 300 0 0 {name=RB2 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 1 {name=l121 lab=DB2}
C {lab_pin.sym} 2500 330 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 100 0 0 {name=MSA2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=l123 lab=DA2}
C {lab_pin.sym} 2560 100 0 0 {name=l124 lab=S2}
C {lab_pin.sym} 2600 130 0 1 {name=l125 lab=X}
C {lab_pin.sym} 2600 100 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 200 0 0 {name=MSB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=l127 lab=Y}
C {lab_pin.sym} 2560 200 0 0 {name=l128 lab=S2}
C {lab_pin.sym} 2600 230 0 1 {name=l129 lab=DB2}
C {lab_pin.sym} 2600 200 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 150 0 0 {name=MJ2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 120 0 1 {name=l131 lab=DA2}
C {lab_pin.sym} 2660 150 0 0 {name=l132 lab=J2}
C {lab_pin.sym} 2700 180 0 1 {name=l133 lab=DB2}
C {lab_pin.sym} 2700 150 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=RA3 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l135 lab=VT}
C {lab_pin.sym} 2800 30 0 1 {name=l136 lab=DA3}
C {sg13g2_pr/rhigh.sym} 2800 300 0 0 {name=RB3 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 1 {name=l137 lab=DB3}
C {lab_pin.sym} 2800 330 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 100 0 0 {name=MSA3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 70 0 1 {name=l139 lab=DA3}
C {lab_pin.sym} 2860 100 0 0 {name=l140 lab=S3}
C {lab_pin.sym} 2900 130 0 1 {name=l141 lab=X}
C {lab_pin.sym} 2900 100 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=MSB3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l143 lab=Y}
C {lab_pin.sym} 2860 200 0 0 {name=l144 lab=S3}
C {lab_pin.sym} 2900 230 0 1 {name=l145 lab=DB3}
C {lab_pin.sym} 2900 200 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 150 0 0 {name=MJ3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 120 0 1 {name=l147 lab=DA3}
C {lab_pin.sym} 2960 150 0 0 {name=l148 lab=J3}
C {lab_pin.sym} 3000 180 0 1 {name=l149 lab=DB3}
C {lab_pin.sym} 3000 150 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3100 0 0 0 {name=RA4 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -30 0 1 {name=l151 lab=VT}
C {lab_pin.sym} 3100 30 0 1 {name=l152 lab=DA4}
C {sg13g2_pr/rhigh.sym} 3100 300 0 0 {name=RB4 w=2e-6 l=522.339e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 270 0 1 {name=l153 lab=DB4}
C {lab_pin.sym} 3100 330 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 100 0 0 {name=MSA4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 70 0 1 {name=l155 lab=DA4}
C {lab_pin.sym} 3160 100 0 0 {name=l156 lab=S4}
C {lab_pin.sym} 3200 130 0 1 {name=l157 lab=X}
C {lab_pin.sym} 3200 100 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 200 0 0 {name=MSB4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 170 0 1 {name=l159 lab=Y}
C {lab_pin.sym} 3160 200 0 0 {name=l160 lab=S4}
C {lab_pin.sym} 3200 230 0 1 {name=l161 lab=DB4}
C {lab_pin.sym} 3200 200 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 150 0 0 {name=MJ4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 120 0 1 {name=l163 lab=DA4}
C {lab_pin.sym} 3260 150 0 0 {name=l164 lab=J4}
C {lab_pin.sym} 3300 180 0 1 {name=l165 lab=DB4}
C {lab_pin.sym} 3300 150 0 1 {name=l166 lab=VSS}
