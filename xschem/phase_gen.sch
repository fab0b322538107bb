v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch    four non-overlapping phases from CLK} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=CLK}
C {ipin.sym} 0 -360 0 0 {name=p4 lab=RST_N}
C {opin.sym} 0 -340 0 0 {name=p5 lab=P0}
C {opin.sym} 0 -320 0 0 {name=p6 lab=P1}
C {opin.sym} 0 -300 0 0 {name=p7 lab=P2}
C {opin.sym} 0 -280 0 0 {name=p8 lab=P3}
C {opin.sym} 0 -260 0 0 {name=p9 lab=P0B}
C {opin.sym} 0 -240 0 0 {name=p10 lab=P1B}
C {opin.sym} 0 -220 0 0 {name=p11 lab=P2B}
C {opin.sym} 0 -200 0 0 {name=p12 lab=P3B}
C {opin.sym} 0 -180 0 0 {name=p13 lab=EV}
C {opin.sym} 0 -160 0 0 {name=p14 lab=EVB}

T {Johnson counter: 00, 10, 11, 01, one bit changes a step, so the decode never glitches} 100 -100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=xqa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 -20 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 110 0 0 0 {name=l2 lab=QBN}
C {lab_pin.sym} 110 20 0 0 {name=l3 lab=RST_N}
C {lab_pin.sym} 290 -20 0 1 {name=l4 lab=QA}
C {lab_pin.sym} 290 0 0 1 {name=l5 lab=QAN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 150 0 0 {name=xqb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 130 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 110 150 0 0 {name=l7 lab=QA}
C {lab_pin.sym} 110 170 0 0 {name=l8 lab=RST_N}
C {lab_pin.sym} 290 130 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 290 150 0 1 {name=l10 lab=QBN}

T {Decode, active low} 400 -100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 0 0 0 {name=xd0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -20 0 0 {name=l11 lab=QAN}
C {lab_pin.sym} 440 20 0 0 {name=l12 lab=QBN}
C {lab_pin.sym} 560 0 0 1 {name=l13 lab=DN0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 100 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 80 0 0 {name=l14 lab=QA}
C {lab_pin.sym} 440 120 0 0 {name=l15 lab=QBN}
C {lab_pin.sym} 560 100 0 1 {name=l16 lab=DN1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 200 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 180 0 0 {name=l17 lab=QA}
C {lab_pin.sym} 440 220 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 560 200 0 1 {name=l19 lab=DN2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 300 0 0 {name=xd3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 280 0 0 {name=l20 lab=QAN}
C {lab_pin.sym} 440 320 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 560 300 0 1 {name=l22 lab=DN3}

T {Interlock: a phase rises only once the phase before it has fallen} 700 -100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 0 0 0 {name=xn0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -20 0 0 {name=l23 lab=DN0}
C {lab_pin.sym} 740 20 0 0 {name=l24 lab=P3}
C {lab_pin.sym} 860 0 0 1 {name=l25 lab=R0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 100 0 0 {name=xn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 80 0 0 {name=l26 lab=DN1}
C {lab_pin.sym} 740 120 0 0 {name=l27 lab=P0}
C {lab_pin.sym} 860 100 0 1 {name=l28 lab=R1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 200 0 0 {name=xn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 180 0 0 {name=l29 lab=DN2}
C {lab_pin.sym} 740 220 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 860 200 0 1 {name=l31 lab=R2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 300 0 0 {name=xn3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 280 0 0 {name=l32 lab=DN3}
C {lab_pin.sym} 740 320 0 0 {name=l33 lab=P2}
C {lab_pin.sym} 860 300 0 1 {name=l34 lab=R3}

T {Drivers: x2 for four tgates a phase} 1000 -100 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1100 0 0 0 {name=xb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 0 0 0 {name=l35 lab=R0}
C {lab_pin.sym} 1140 0 0 1 {name=l36 lab=P0}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 0 0 0 {name=xi0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 0 0 0 {name=l37 lab=R0}
C {lab_pin.sym} 1340 0 0 1 {name=l38 lab=P0B}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1100 100 0 0 {name=xb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 100 0 0 {name=l39 lab=R1}
C {lab_pin.sym} 1140 100 0 1 {name=l40 lab=P1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 100 0 0 {name=xi1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 100 0 0 {name=l41 lab=R1}
C {lab_pin.sym} 1340 100 0 1 {name=l42 lab=P1B}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1100 200 0 0 {name=xb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 200 0 0 {name=l43 lab=R2}
C {lab_pin.sym} 1140 200 0 1 {name=l44 lab=P2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 200 0 0 {name=xi2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 200 0 0 {name=l45 lab=R2}
C {lab_pin.sym} 1340 200 0 1 {name=l46 lab=P2B}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1100 300 0 0 {name=xb3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 300 0 0 {name=l47 lab=R3}
C {lab_pin.sym} 1140 300 0 1 {name=l48 lab=P3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 300 0 0 {name=xi3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 300 0 0 {name=l49 lab=R3}
C {lab_pin.sym} 1340 300 0 1 {name=l50 lab=P3B}

T {Evaluate window: QB is high through P2 and P3, held off until P1 has fallen} 700 400 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 500 0 0 {name=xe VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 480 0 0 {name=l51 lab=QBN}
C {lab_pin.sym} 740 520 0 0 {name=l52 lab=P1}
C {lab_pin.sym} 860 500 0 1 {name=l53 lab=ER}
T {x4: twelve switches and eight gate inputs} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 500 0 0 {name=xeb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1060 500 0 0 {name=l54 lab=ER}
C {lab_pin.sym} 1140 500 0 1 {name=l55 lab=EV}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 500 0 0 {name=xei VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 500 0 0 {name=l56 lab=ER}
C {lab_pin.sym} 1340 500 0 1 {name=l57 lab=EVB}
