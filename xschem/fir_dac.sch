v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fir_dac.sch    FIR delay line and DAC switch drivers} 0 -600 0 0 0.4 0.4 {}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -500 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=CLKFF}
C {ipin.sym} 0 -460 0 0 {name=p4 lab=RST_N}
C {ipin.sym} 0 -440 0 0 {name=p5 lab=D}
C {opin.sym} 0 -420 0 0 {name=p6 lab=B1}
C {opin.sym} 0 -400 0 0 {name=p7 lab=B2}
C {opin.sym} 0 -380 0 0 {name=p8 lab=B3}
C {opin.sym} 0 -360 0 0 {name=p9 lab=B4}
C {opin.sym} 0 -340 0 0 {name=p10 lab=B1B}
C {opin.sym} 0 -320 0 0 {name=p11 lab=B2B}
C {opin.sym} 0 -300 0 0 {name=p12 lab=B3B}
C {opin.sym} 0 -280 0 0 {name=p13 lab=B4B}
C {opin.sym} 0 -260 0 0 {name=p14 lab=S1}
C {opin.sym} 0 -240 0 0 {name=p15 lab=S2}
C {opin.sym} 0 -220 0 0 {name=p16 lab=S3}
C {opin.sym} 0 -200 0 0 {name=p17 lab=S4}
C {opin.sym} 0 -180 0 0 {name=p18 lab=J1}
C {opin.sym} 0 -160 0 0 {name=p19 lab=J2}
C {opin.sym} 0 -140 0 0 {name=p20 lab=J3}
C {opin.sym} 0 -120 0 0 {name=p21 lab=J4}
C {opin.sym} 0 -100 0 0 {name=p22 lab=BS}

T {Delay line} 100 -40 0 0 0.3 0.3 {}
T {Taps 1 and 3 are stored inverted, so a reset to 0 presets 1, 0, 1, 0} 100 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 100 0 0 {name=xdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 110 100 0 0 {name=l1 lab=D}
C {lab_pin.sym} 190 100 0 1 {name=l2 lab=DN}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 350 100 0 0 {name=xf1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 80 0 0 {name=l3 lab=CLKFF}
C {lab_pin.sym} 260 100 0 0 {name=l4 lab=DN}
C {lab_pin.sym} 260 120 0 0 {name=l5 lab=RST_N}
C {lab_pin.sym} 440 80 0 1 {name=l6 lab=B1B}
C {lab_pin.sym} 440 100 0 1 {name=l7 lab=B1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 350 250 0 0 {name=xf2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 230 0 0 {name=l8 lab=CLKFF}
C {lab_pin.sym} 260 250 0 0 {name=l9 lab=B1}
C {lab_pin.sym} 260 270 0 0 {name=l10 lab=RST_N}
C {lab_pin.sym} 440 230 0 1 {name=l11 lab=B2}
C {lab_pin.sym} 440 250 0 1 {name=l12 lab=B2B}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 350 400 0 0 {name=xf3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 380 0 0 {name=l13 lab=CLKFF}
C {lab_pin.sym} 260 400 0 0 {name=l14 lab=B2B}
C {lab_pin.sym} 260 420 0 0 {name=l15 lab=RST_N}
C {lab_pin.sym} 440 380 0 1 {name=l16 lab=B3B}
C {lab_pin.sym} 440 400 0 1 {name=l17 lab=B3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 350 550 0 0 {name=xf4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 530 0 0 {name=l18 lab=CLKFF}
C {lab_pin.sym} 260 550 0 0 {name=l19 lab=B3}
C {lab_pin.sym} 260 570 0 0 {name=l20 lab=RST_N}
C {lab_pin.sym} 440 530 0 1 {name=l21 lab=B4}
C {lab_pin.sym} 440 550 0 1 {name=l22 lab=B4B}

T {Break-before-make drivers} 600 -40 0 0 0.3 0.3 {}
T {cross-coupled NOR pairs: S and J never rise before the other has fallen} 600 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 100 0 0 {name=xs1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 80 0 0 {name=l23 lab=B1B}
C {lab_pin.sym} 640 120 0 0 {name=l24 lab=J1}
C {lab_pin.sym} 760 100 0 1 {name=l25 lab=S1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 100 0 0 {name=xj1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 80 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 840 120 0 0 {name=l27 lab=S1}
C {lab_pin.sym} 960 100 0 1 {name=l28 lab=J1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 250 0 0 {name=xs2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 230 0 0 {name=l29 lab=B2B}
C {lab_pin.sym} 640 270 0 0 {name=l30 lab=J2}
C {lab_pin.sym} 760 250 0 1 {name=l31 lab=S2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 250 0 0 {name=xj2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 230 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 840 270 0 0 {name=l33 lab=S2}
C {lab_pin.sym} 960 250 0 1 {name=l34 lab=J2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 400 0 0 {name=xs3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 380 0 0 {name=l35 lab=B3B}
C {lab_pin.sym} 640 420 0 0 {name=l36 lab=J3}
C {lab_pin.sym} 760 400 0 1 {name=l37 lab=S3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 400 0 0 {name=xj3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 380 0 0 {name=l38 lab=B3}
C {lab_pin.sym} 840 420 0 0 {name=l39 lab=S3}
C {lab_pin.sym} 960 400 0 1 {name=l40 lab=J3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 550 0 0 {name=xs4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 640 530 0 0 {name=l41 lab=B4B}
C {lab_pin.sym} 640 570 0 0 {name=l42 lab=J4}
C {lab_pin.sym} 760 550 0 1 {name=l43 lab=S4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 550 0 0 {name=xj4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 840 530 0 0 {name=l44 lab=B4}
C {lab_pin.sym} 840 570 0 0 {name=l45 lab=S4}
C {lab_pin.sym} 960 550 0 1 {name=l46 lab=J4}

T {Bitstream} 1100 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 100 0 0 {name=xbs VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1160 100 0 0 {name=l47 lab=B1}
C {lab_pin.sym} 1240 100 0 1 {name=l48 lab=BS}
