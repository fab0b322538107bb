v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch    four-phase non-overlapping clock} 0 -380 0 0 0.3 0.3 {}
T {A phase opens only after every phase has been off for the idle delay, and the o21ai holds it open.} 700 -380 0 0 0.2 0.2 {}
T {Each PxB is the outer edge of its pair, so a tgate on Px and PxB is off before the next phase starts.} 700 -350 0 0 0.2 0.2 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=RST_N}
C {opin.sym} 0 -260 0 0 {name=p5 lab=P0}
C {opin.sym} 0 -240 0 0 {name=p6 lab=P1}
C {opin.sym} 0 -220 0 0 {name=p7 lab=P2}
C {opin.sym} 0 -200 0 0 {name=p8 lab=P3}
C {opin.sym} 0 -180 0 0 {name=p9 lab=P0B}
C {opin.sym} 0 -160 0 0 {name=p10 lab=P1B}
C {opin.sym} 0 -140 0 0 {name=p11 lab=P2B}
C {opin.sym} 0 -120 0 0 {name=p12 lab=P3B}
C {opin.sym} 0 -100 0 0 {name=p13 lab=EV}
C {opin.sym} 0 -80 0 0 {name=p14 lab=EVB}
T {clean edge from the 1 kOhm clock source} 210 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=clk_buf}
T {reset pin buffer, two loads} 210 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 160 0 0 {name=l3 lab=RST_N}
C {lab_pin.sym} 340 160 0 1 {name=l4 lab=reset_buf}
T {Johnson bit a, reset clears to phase 0} 210 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 320 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 300 0 0 {name=l5 lab=clk_buf}
C {lab_pin.sym} 210 320 0 0 {name=l6 lab=qb_n}
C {lab_pin.sym} 210 340 0 0 {name=l7 lab=reset_buf}
C {lab_pin.sym} 390 300 0 1 {name=l8 lab=qa}
C {lab_pin.sym} 390 320 0 1 {name=l9 lab=qa_n}
T {Johnson bit b, high through P2 and P3} 210 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 480 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 460 0 0 {name=l10 lab=clk_buf}
C {lab_pin.sym} 210 480 0 0 {name=l11 lab=qa}
C {lab_pin.sym} 210 500 0 0 {name=l12 lab=reset_buf}
C {lab_pin.sym} 390 460 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 390 480 0 1 {name=l14 lab=qb_n}
T {phase 0 decode, waits for EV to close} 210 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 300 640 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 600 0 0 {name=l15 lab=qa_n}
C {lab_pin.sym} 240 640 0 0 {name=l16 lab=qb_n}
C {lab_pin.sym} 240 680 0 0 {name=l17 lab=EVB}
C {lab_pin.sym} 360 640 0 1 {name=l18 lab=dec0}
T {phase 1 decode} 210 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 800 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 780 0 0 {name=l19 lab=qa}
C {lab_pin.sym} 240 820 0 0 {name=l20 lab=qb_n}
C {lab_pin.sym} 360 800 0 1 {name=l21 lab=dec1}
T {phase 2 decode} 210 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 960 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 940 0 0 {name=l22 lab=qa}
C {lab_pin.sym} 240 980 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 360 960 0 1 {name=l24 lab=dec2}
T {phase 3 decode} 210 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 1120 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 1100 0 0 {name=l25 lab=qa_n}
C {lab_pin.sym} 240 1140 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 360 1120 0 1 {name=l27 lab=dec3}
T {high only when every phase is off} 210 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and4_1.sym} 300 1280 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 1220 0 0 {name=l28 lab=P0B}
C {lab_pin.sym} 240 1260 0 0 {name=l29 lab=P1B}
C {lab_pin.sym} 240 1300 0 0 {name=l30 lab=P2B}
C {lab_pin.sym} 240 1340 0 0 {name=l31 lab=P3B}
C {lab_pin.sym} 360 1280 0 1 {name=l32 lab=idle}
T {sd3 delay, 1 of 9 set the 2 ns gap at fast_cold} 210 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 1440 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1440 0 0 {name=l33 lab=idle}
C {lab_pin.sym} 340 1440 0 1 {name=l34 lab=idle_1}
T {sd3 delay, 2 of 9 set the 2 ns gap at fast_cold} 210 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 1600 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1600 0 0 {name=l35 lab=idle_1}
C {lab_pin.sym} 340 1600 0 1 {name=l36 lab=idle_2}
T {sd3 delay, 3 of 9 set the 2 ns gap at fast_cold} 210 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 1760 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1760 0 0 {name=l37 lab=idle_2}
C {lab_pin.sym} 340 1760 0 1 {name=l38 lab=idle_3}
T {sd3 delay, 4 of 9 set the 2 ns gap at fast_cold} 730 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 0 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 0 0 0 {name=l39 lab=idle_3}
C {lab_pin.sym} 860 0 0 1 {name=l40 lab=idle_4}
T {sd3 delay, 5 of 9 set the 2 ns gap at fast_cold} 730 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 160 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 160 0 0 {name=l41 lab=idle_4}
C {lab_pin.sym} 860 160 0 1 {name=l42 lab=idle_5}
T {sd3 delay, 6 of 9 set the 2 ns gap at fast_cold} 730 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 320 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 320 0 0 {name=l43 lab=idle_5}
C {lab_pin.sym} 860 320 0 1 {name=l44 lab=idle_6}
T {sd3 delay, 7 of 9 set the 2 ns gap at fast_cold} 730 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 480 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 480 0 0 {name=l45 lab=idle_6}
C {lab_pin.sym} 860 480 0 1 {name=l46 lab=idle_7}
T {sd3 delay, 8 of 9 set the 2 ns gap at fast_cold} 730 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 640 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 640 0 0 {name=l47 lab=idle_7}
C {lab_pin.sym} 860 640 0 1 {name=l48 lab=idle_8}
T {sd3 delay, 9 of 9 set the 2 ns gap at fast_cold} 730 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 800 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 800 0 0 {name=l49 lab=idle_8}
C {lab_pin.sym} 860 800 0 1 {name=l50 lab=idle_late}
T {opens P0 after the gap, holds it while decoded} 730 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 820 960 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 920 0 0 {name=l51 lab=idle_late}
C {lab_pin.sym} 740 960 0 0 {name=l52 lab=phase0}
C {lab_pin.sym} 740 1000 0 0 {name=l53 lab=dec0}
C {lab_pin.sym} 900 960 0 1 {name=l54 lab=phase0_n}
T {latch feedback, light load} 730 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 820 1120 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1120 0 0 {name=l55 lab=phase0_n}
C {lab_pin.sym} 860 1120 0 1 {name=l56 lab=phase0}
T {P0B rises only after P0 has fallen} 730 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 820 1280 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 1260 0 0 {name=l57 lab=phase0}
C {lab_pin.sym} 760 1300 0 0 {name=l58 lab=P0}
C {lab_pin.sym} 880 1280 0 1 {name=l59 lab=p0b_pre}
T {P0 rises only after P0B has fallen} 730 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 820 1440 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 1420 0 0 {name=l60 lab=P0B}
C {lab_pin.sym} 760 1460 0 0 {name=l61 lab=phase0}
C {lab_pin.sym} 880 1440 0 1 {name=l62 lab=p0_pre}
T {8 NMOS gates of 1 um, under 1 ns edge} 730 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 820 1600 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1600 0 0 {name=l63 lab=p0_pre}
C {lab_pin.sym} 860 1600 0 1 {name=l64 lab=P0}
T {8 PMOS gates of 2 um, under 1 ns edge} 730 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 820 1760 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1760 0 0 {name=l65 lab=p0b_pre}
C {lab_pin.sym} 860 1760 0 1 {name=l66 lab=P0B}
T {opens P1 after the gap, holds it while decoded} 1250 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1340 0 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 -40 0 0 {name=l67 lab=idle_late}
C {lab_pin.sym} 1260 0 0 0 {name=l68 lab=phase1}
C {lab_pin.sym} 1260 40 0 0 {name=l69 lab=dec1}
C {lab_pin.sym} 1420 0 0 1 {name=l70 lab=phase1_n}
T {latch feedback, light load} 1250 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1340 160 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 160 0 0 {name=l71 lab=phase1_n}
C {lab_pin.sym} 1380 160 0 1 {name=l72 lab=phase1}
T {P1B rises only after P1 has fallen} 1250 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1340 320 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 300 0 0 {name=l73 lab=phase1}
C {lab_pin.sym} 1280 340 0 0 {name=l74 lab=P1}
C {lab_pin.sym} 1400 320 0 1 {name=l75 lab=p1b_pre}
T {P1 rises only after P1B has fallen} 1250 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1340 480 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 460 0 0 {name=l76 lab=P1B}
C {lab_pin.sym} 1280 500 0 0 {name=l77 lab=phase1}
C {lab_pin.sym} 1400 480 0 1 {name=l78 lab=p1_pre}
T {8 NMOS gates of 1 um, under 1 ns edge} 1250 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1340 640 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 640 0 0 {name=l79 lab=p1_pre}
C {lab_pin.sym} 1380 640 0 1 {name=l80 lab=P1}
T {8 PMOS gates of 2 um, under 1 ns edge} 1250 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1340 800 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 800 0 0 {name=l81 lab=p1b_pre}
C {lab_pin.sym} 1380 800 0 1 {name=l82 lab=P1B}
T {opens P2 after the gap, holds it while decoded} 1250 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1340 960 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 920 0 0 {name=l83 lab=idle_late}
C {lab_pin.sym} 1260 960 0 0 {name=l84 lab=phase2}
C {lab_pin.sym} 1260 1000 0 0 {name=l85 lab=dec2}
C {lab_pin.sym} 1420 960 0 1 {name=l86 lab=phase2_n}
T {latch feedback, light load} 1250 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1340 1120 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 1120 0 0 {name=l87 lab=phase2_n}
C {lab_pin.sym} 1380 1120 0 1 {name=l88 lab=phase2}
T {P2B rises only after P2 has fallen} 1250 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1340 1280 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 1260 0 0 {name=l89 lab=phase2}
C {lab_pin.sym} 1280 1300 0 0 {name=l90 lab=P2}
C {lab_pin.sym} 1400 1280 0 1 {name=l91 lab=p2b_pre}
T {P2 rises only after P2B has fallen} 1250 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1340 1440 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 1420 0 0 {name=l92 lab=P2B}
C {lab_pin.sym} 1280 1460 0 0 {name=l93 lab=phase2}
C {lab_pin.sym} 1400 1440 0 1 {name=l94 lab=p2_pre}
T {8 NMOS gates of 1 um, under 1 ns edge} 1250 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1340 1600 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 1600 0 0 {name=l95 lab=p2_pre}
C {lab_pin.sym} 1380 1600 0 1 {name=l96 lab=P2}
T {8 PMOS gates of 2 um, under 1 ns edge} 1250 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1340 1760 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 1760 0 0 {name=l97 lab=p2b_pre}
C {lab_pin.sym} 1380 1760 0 1 {name=l98 lab=P2B}
T {opens P3 after the gap, holds it while decoded} 1770 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1860 0 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1780 -40 0 0 {name=l99 lab=idle_late}
C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=phase3}
C {lab_pin.sym} 1780 40 0 0 {name=l101 lab=dec3}
C {lab_pin.sym} 1940 0 0 1 {name=l102 lab=phase3_n}
T {latch feedback, light load} 1770 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1860 160 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 160 0 0 {name=l103 lab=phase3_n}
C {lab_pin.sym} 1900 160 0 1 {name=l104 lab=phase3}
T {P3B rises only after P3 has fallen} 1770 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1860 320 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1800 300 0 0 {name=l105 lab=phase3}
C {lab_pin.sym} 1800 340 0 0 {name=l106 lab=P3}
C {lab_pin.sym} 1920 320 0 1 {name=l107 lab=p3b_pre}
T {P3 rises only after P3B has fallen} 1770 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1860 480 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1800 460 0 0 {name=l108 lab=P3B}
C {lab_pin.sym} 1800 500 0 0 {name=l109 lab=phase3}
C {lab_pin.sym} 1920 480 0 1 {name=l110 lab=p3_pre}
T {8 NMOS gates of 1 um, under 1 ns edge} 1770 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1860 640 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 640 0 0 {name=l111 lab=p3_pre}
C {lab_pin.sym} 1900 640 0 1 {name=l112 lab=P3}
T {8 PMOS gates of 2 um, under 1 ns edge} 1770 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1860 800 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 800 0 0 {name=l113 lab=p3b_pre}
C {lab_pin.sym} 1900 800 0 1 {name=l114 lab=P3B}
T {opens with P2, held through P3 while b is high} 1770 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1860 960 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1780 920 0 0 {name=l115 lab=phase2}
C {lab_pin.sym} 1780 960 0 0 {name=l116 lab=evaluate}
C {lab_pin.sym} 1780 1000 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 1940 960 0 1 {name=l118 lab=evaluate_n}
T {latch feedback, light load} 1770 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1860 1120 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 1120 0 0 {name=l119 lab=evaluate_n}
C {lab_pin.sym} 1900 1120 0 1 {name=l120 lab=evaluate}
T {EVB rises only after EV has fallen} 1770 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1860 1280 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1800 1260 0 0 {name=l121 lab=evaluate}
C {lab_pin.sym} 1800 1300 0 0 {name=l122 lab=EV}
C {lab_pin.sym} 1920 1280 0 1 {name=l123 lab=evb_pre}
T {EV rises only after EVB has fallen} 1770 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1860 1440 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1800 1420 0 0 {name=l124 lab=EVB}
C {lab_pin.sym} 1800 1460 0 0 {name=l125 lab=evaluate}
C {lab_pin.sym} 1920 1440 0 1 {name=l126 lab=ev_pre}
T {12 NMOS gates and 8 AND2 inputs} 1770 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1860 1600 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 1600 0 0 {name=l127 lab=ev_pre}
C {lab_pin.sym} 1900 1600 0 1 {name=l128 lab=EV}
T {12 PMOS gates of 2 um} 1770 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1860 1760 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 1760 0 0 {name=l129 lab=evb_pre}
C {lab_pin.sym} 1900 1760 0 1 {name=l130 lab=EVB}
