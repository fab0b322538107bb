v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch    interlocked switch drivers for the SC phases} 0 -340 0 0 0.4 0.4 {}
C {iopin.sym} 0 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -240 0 0 {name=p3 lab=E0_N}
C {ipin.sym} 0 -220 0 0 {name=p4 lab=E1_N}
C {ipin.sym} 0 -200 0 0 {name=p5 lab=E3_N}
C {ipin.sym} 0 -180 0 0 {name=p6 lab=EV_N}
C {opin.sym} 0 -160 0 0 {name=p7 lab=P0}
C {opin.sym} 0 -140 0 0 {name=p8 lab=P0B}
C {opin.sym} 0 -120 0 0 {name=p9 lab=P1}
C {opin.sym} 0 -100 0 0 {name=p10 lab=P1B}
C {opin.sym} 0 -80 0 0 {name=p11 lab=P3}
C {opin.sym} 0 -60 0 0 {name=p12 lab=EV}
C {opin.sym} 0 -40 0 0 {name=p13 lab=EVB}
T {Each phase opens only once the phase before it is busy no more: P0 after EV, P1 after P0, EV after P1.} 200 -100 0 0 0.25 0.25 {}
T {The slow PMOS delays only the closing edge, by 0.9 ns at fast_cold and about 2 ns at slow_cold.} 200 -70 0 0 0.25 0.25 {}
T {Phase P0} 200 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 0 0 0 {name=xgate0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 -20 0 0 {name=l1 lab=E0_N}
C {lab_pin.sym} 200 20 0 0 {name=l2 lab=BUSY_EV}
C {lab_pin.sym} 320 0 0 1 {name=l3 lab=ON0}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 460 0 0 0 {name=xdrvb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=ON0}
C {lab_pin.sym} 500 0 0 1 {name=l5 lab=P0B}
T {four tgates and 30 fF of line} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 460 80 0 0 {name=xdrv0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 80 0 0 {name=l6 lab=P0B}
C {lab_pin.sym} 500 80 0 1 {name=l7 lab=P0}
T {driven from P0B, so P0 closes last} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=P0}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=SLOW0}
C {lab_pin.sym} 920 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l11 lab=VSS}
T {minimum, the fast edge is not timed} 1020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MP0 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l12 lab=P0}
C {lab_pin.sym} 920 90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 150 0 1 {name=l14 lab=SLOW0}
C {lab_pin.sym} 920 120 0 1 {name=l15 lab=VDD}
T {0.15/3 um: pulls up in about 0.9 ns at fast_cold} 1020 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 60 0 0 {name=xbusy0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 60 0 0 {name=l16 lab=SLOW0}
C {lab_pin.sym} 1240 60 0 1 {name=l17 lab=BUSY0}
T {Phase P1} 200 360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 400 0 0 {name=xgate1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 380 0 0 {name=l18 lab=E1_N}
C {lab_pin.sym} 200 420 0 0 {name=l19 lab=BUSY0}
C {lab_pin.sym} 320 400 0 1 {name=l20 lab=ON1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 460 400 0 0 {name=xdrvb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 400 0 0 {name=l21 lab=ON1}
C {lab_pin.sym} 500 400 0 1 {name=l22 lab=P1B}
T {four tgates and 30 fF of line} 540 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 460 480 0 0 {name=xdrv1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 480 0 0 {name=l23 lab=P1B}
C {lab_pin.sym} 500 480 0 1 {name=l24 lab=P1}
T {driven from P1B, so P1 closes last} 540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l25 lab=P1}
C {lab_pin.sym} 920 370 0 1 {name=l26 lab=SLOW1}
C {lab_pin.sym} 920 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l28 lab=VSS}
T {minimum, the fast edge is not timed} 1020 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MP1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 520 0 0 {name=l29 lab=P1}
C {lab_pin.sym} 920 490 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 920 550 0 1 {name=l31 lab=SLOW1}
C {lab_pin.sym} 920 520 0 1 {name=l32 lab=VDD}
T {0.15/3 um: pulls up in about 0.9 ns at fast_cold} 1020 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 460 0 0 {name=xbusy1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 460 0 0 {name=l33 lab=SLOW1}
C {lab_pin.sym} 1240 460 0 1 {name=l34 lab=BUSY1}
T {Phase EV} 200 760 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 260 800 0 0 {name=xgate_ev VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 200 780 0 0 {name=l35 lab=EV_N}
C {lab_pin.sym} 200 820 0 0 {name=l36 lab=BUSY1}
C {lab_pin.sym} 320 800 0 1 {name=l37 lab=ON_EV}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 460 800 0 0 {name=xdrvb_ev VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 800 0 0 {name=l38 lab=ON_EV}
C {lab_pin.sym} 500 800 0 1 {name=l39 lab=EVB}
T {EVB also loads eight NOR inputs} 540 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 460 880 0 0 {name=xdrv_ev VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 420 880 0 0 {name=l40 lab=EVB}
C {lab_pin.sym} 500 880 0 1 {name=l41 lab=EV}
T {driven from EVB, so EV closes last} 540 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN_EV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l42 lab=EV}
C {lab_pin.sym} 920 770 0 1 {name=l43 lab=SLOW_EV}
C {lab_pin.sym} 920 830 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l45 lab=VSS}
T {minimum, the fast edge is not timed} 1020 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=MP_EV l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 920 0 0 {name=l46 lab=EV}
C {lab_pin.sym} 920 890 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 950 0 1 {name=l48 lab=SLOW_EV}
C {lab_pin.sym} 920 920 0 1 {name=l49 lab=VDD}
T {0.15/3 um: pulls up in about 0.9 ns at fast_cold} 1020 910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 860 0 0 {name=xbusy_ev VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 860 0 0 {name=l50 lab=SLOW_EV}
C {lab_pin.sym} 1240 860 0 1 {name=l51 lab=BUSY_EV}
T {Comparator clock} 200 1160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 1200 0 0 {name=xclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 220 1200 0 0 {name=l52 lab=E3_N}
C {lab_pin.sym} 300 1200 0 1 {name=l53 lab=P3}
T {one inverter input in the comparator} 340 1190 0 0 0.2 0.2 {}
