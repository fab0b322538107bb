v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch    two-stage Miller OTA, first integrator} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=IB}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=INP}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=INM}
C {opin.sym} 0 -240 0 0 {name=p6 lab=OUTP}
C {opin.sym} 0 -220 0 0 {name=p7 lab=OUTM}
C {ipin.sym} 0 -200 0 0 {name=p8 lab=VCM}
T {diode for IB, one unit of the mirror} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {tail 8 units, VDSAT 0.12 V at slow_cold} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MT l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {one unit for the fixed load bias} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 2020 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l11 lab=BN}
C {lab_pin.sym} 2020 0 0 1 {name=l12 lab=VDD}
T {a third of M3F, 1 uA} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MBN l=16u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l13 lab=BN}
C {lab_pin.sym} 2020 570 0 1 {name=l14 lab=BN}
C {lab_pin.sym} 2020 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l16 lab=VSS}
T {600 um2 for flicker noise, weak inversion} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M1 l=2.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 220 270 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=TAIL}
T {matched to M1, body on source for headroom} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M2 l=2.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l21 lab=INM}
C {lab_pin.sym} 520 270 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=D2}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=TAIL}
T {fixed three quarters of the load, long for offset and noise} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M3F l=16u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l25 lab=BN}
C {lab_pin.sym} 220 570 0 1 {name=l26 lab=D1}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=VSS}
T {matched to M3F} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M4F l=16u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l29 lab=BN}
C {lab_pin.sym} 520 570 0 1 {name=l30 lab=D2}
C {lab_pin.sym} 520 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l32 lab=VSS}
T {a quarter under CMFB, small CMC capacitance} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M3C l=12u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l33 lab=CMC}
C {lab_pin.sym} 220 870 0 1 {name=l34 lab=D1}
C {lab_pin.sym} 220 930 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l36 lab=VSS}
T {matched to M3C} 540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=M4C l=12u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l37 lab=CMC}
C {lab_pin.sym} 520 870 0 1 {name=l38 lab=D2}
C {lab_pin.sym} 520 930 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l40 lab=VSS}
T {4 uA, long for output resistance, lifts D1} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M5 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 820 570 0 1 {name=l42 lab=OUTP}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=VSS}
T {matched to M5} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M6 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 1120 570 0 1 {name=l46 lab=OUTM}
C {lab_pin.sym} 1120 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l48 lab=VSS}
T {4 units, sources the 3.1 uA peak} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M7 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 820 -30 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 820 0 0 1 {name=l52 lab=VDD}
T {matched to M7} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l53 lab=IB}
C {lab_pin.sym} 1120 -30 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l55 lab=OUTM}
C {lab_pin.sym} 1120 0 0 1 {name=l56 lab=VDD}
T {25 kOhm, above 1/gm2, zero in the left half plane} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RZ1 w=0.5e-6 l=8.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 800 330 0 1 {name=l58 lab=Z1}
T {5.4 pF, 54 deg differential margin at fast_hot} 990 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 300 0 0 {name=CC1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 270 0 1 {name=l59 lab=Z1}
C {lab_pin.sym} 950 330 0 1 {name=l60 lab=OUTP}
T {matched to RZ1} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 300 0 0 {name=RZ2 w=0.5e-6 l=8.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 1 {name=l61 lab=D2}
C {lab_pin.sym} 1100 330 0 1 {name=l62 lab=Z2}
T {matched to CC1} 1290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 300 0 0 {name=CC2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l63 lab=Z2}
C {lab_pin.sym} 1250 330 0 1 {name=l64 lab=OUTM}
T {2 MOhm, light load on the output} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=RS1 w=0.5e-6 l=676e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 800 930 0 1 {name=l66 lab=CMS}
T {matched to RS1} 990 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 950 900 0 0 {name=RS2 w=0.5e-6 l=676e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 870 0 1 {name=l67 lab=OUTM}
C {lab_pin.sym} 950 930 0 1 {name=l68 lab=CMS}
T {bypasses RS1 and its substrate capacitance} 1140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=CS1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l69 lab=OUTP}
C {lab_pin.sym} 1100 930 0 1 {name=l70 lab=CMS}
T {matched to CS1} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 900 0 0 {name=CS2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 870 0 1 {name=l71 lab=OUTM}
C {lab_pin.sym} 1250 930 0 1 {name=l72 lab=CMS}
T {CMFB tail, one unit at 1 uA} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M11 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l73 lab=IB}
C {lab_pin.sym} 1420 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l75 lab=CT}
C {lab_pin.sym} 1420 0 0 1 {name=l76 lab=VDD}
T {CMFB pair, body on source} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M9 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l77 lab=VCM}
C {lab_pin.sym} 1420 270 0 1 {name=l78 lab=CT}
C {lab_pin.sym} 1420 330 0 1 {name=l79 lab=CN}
C {lab_pin.sym} 1420 300 0 1 {name=l80 lab=CT}
T {matched to M9} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M10 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 300 0 0 {name=l81 lab=CMS}
C {lab_pin.sym} 1720 270 0 1 {name=l82 lab=CT}
C {lab_pin.sym} 1720 330 0 1 {name=l83 lab=CMC}
C {lab_pin.sym} 1720 300 0 1 {name=l84 lab=CT}
T {one load unit, 0.5 uA sets 1 uA in M3C} 1740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M12 l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l85 lab=CMC}
C {lab_pin.sym} 1720 570 0 1 {name=l86 lab=CMC}
C {lab_pin.sym} 1720 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1720 600 0 1 {name=l88 lab=VSS}
T {balances M12's drain} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M13 l=12u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l89 lab=CN}
C {lab_pin.sym} 1420 570 0 1 {name=l90 lab=CN}
C {lab_pin.sym} 1420 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l92 lab=VSS}
