v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fir_dac.sch    FIR-DAC delay line and switch drivers} 0 -540 0 0 0.3 0.3 {}
T {Odd flip-flops hold the inverse of their bit, so reset clears all four to give 1010.} 700 -540 0 0 0.2 0.2 {}
T {Each D is then the Q_N of the flip-flop before it.} 700 -510 0 0 0.2 0.2 {}
T {dfrbp_1 rather than sdfbbp_1 keeps one reset net and no scan mux in the data path, with fewer devices.} 700 -480 0 0 0.2 0.2 {}
C {iopin.sym} 0 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -460 0 0 {name=p3 lab=CLKFF}
C {ipin.sym} 0 -440 0 0 {name=p4 lab=RST_N}
C {ipin.sym} 0 -420 0 0 {name=p5 lab=D}
C {opin.sym} 0 -400 0 0 {name=p6 lab=B1}
C {opin.sym} 0 -380 0 0 {name=p7 lab=B2}
C {opin.sym} 0 -360 0 0 {name=p8 lab=B3}
C {opin.sym} 0 -340 0 0 {name=p9 lab=B4}
C {opin.sym} 0 -320 0 0 {name=p10 lab=B1B}
C {opin.sym} 0 -300 0 0 {name=p11 lab=B2B}
C {opin.sym} 0 -280 0 0 {name=p12 lab=B3B}
C {opin.sym} 0 -260 0 0 {name=p13 lab=B4B}
C {opin.sym} 0 -240 0 0 {name=p14 lab=S1}
C {opin.sym} 0 -220 0 0 {name=p15 lab=S2}
C {opin.sym} 0 -200 0 0 {name=p16 lab=S3}
C {opin.sym} 0 -180 0 0 {name=p17 lab=S4}
C {opin.sym} 0 -160 0 0 {name=p18 lab=J1}
C {opin.sym} 0 -140 0 0 {name=p19 lab=J2}
C {opin.sym} 0 -120 0 0 {name=p20 lab=J3}
C {opin.sym} 0 -100 0 0 {name=p21 lab=J4}
C {opin.sym} 0 -80 0 0 {name=p22 lab=BS}
T {one clock load on P3B, four flip-flops behind it} 210 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l1 lab=CLKFF}
C {lab_pin.sym} 340 0 0 1 {name=l2 lab=shift}
T {reset pin buffer, four loads} 210 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 160 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 160 0 0 {name=l3 lab=RST_N}
C {lab_pin.sym} 340 160 0 1 {name=l4 lab=reset_buf}
T {flip-flop 1 stores the inverse so that reset presets B1} 210 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 320 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 320 0 0 {name=l5 lab=D}
C {lab_pin.sym} 340 320 0 1 {name=l6 lab=d_n}
T {B1 from Q_N, clears to 1} 210 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 480 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 460 0 0 {name=l7 lab=shift}
C {lab_pin.sym} 210 480 0 0 {name=l8 lab=d_n}
C {lab_pin.sym} 210 500 0 0 {name=l9 lab=reset_buf}
C {lab_pin.sym} 390 460 0 1 {name=l10 lab=bit1_n}
C {lab_pin.sym} 390 480 0 1 {name=l11 lab=bit1}
T {B2 from Q, clears to 0} 210 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 640 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 620 0 0 {name=l12 lab=shift}
C {lab_pin.sym} 210 640 0 0 {name=l13 lab=bit1}
C {lab_pin.sym} 210 660 0 0 {name=l14 lab=reset_buf}
C {lab_pin.sym} 390 620 0 1 {name=l15 lab=bit2}
C {lab_pin.sym} 390 640 0 1 {name=l16 lab=bit2_n}
T {B3 from Q_N, clears to 1} 210 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 800 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 780 0 0 {name=l17 lab=shift}
C {lab_pin.sym} 210 800 0 0 {name=l18 lab=bit2_n}
C {lab_pin.sym} 210 820 0 0 {name=l19 lab=reset_buf}
C {lab_pin.sym} 390 780 0 1 {name=l20 lab=bit3_n}
C {lab_pin.sym} 390 800 0 1 {name=l21 lab=bit3}
T {B4 from Q, clears to 0} 210 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 960 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 940 0 0 {name=l22 lab=shift}
C {lab_pin.sym} 210 960 0 0 {name=l23 lab=bit3}
C {lab_pin.sym} 210 980 0 0 {name=l24 lab=reset_buf}
C {lab_pin.sym} 390 940 0 1 {name=l25 lab=bit4}
C {lab_pin.sym} 390 960 0 1 {name=l26 lab=bit4_n}
T {keeps the output load off the flip-flop} 210 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 1120 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1120 0 0 {name=l27 lab=bit1}
C {lab_pin.sym} 340 1120 0 1 {name=l28 lab=B1}
T {keeps the output load off the flip-flop} 210 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 1280 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1280 0 0 {name=l29 lab=bit1_n}
C {lab_pin.sym} 340 1280 0 1 {name=l30 lab=B1B}
T {keeps the output load off the flip-flop} 210 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 1440 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1440 0 0 {name=l31 lab=bit2}
C {lab_pin.sym} 340 1440 0 1 {name=l32 lab=B2}
T {keeps the output load off the flip-flop} 210 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 1600 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1600 0 0 {name=l33 lab=bit2_n}
C {lab_pin.sym} 340 1600 0 1 {name=l34 lab=B2B}
T {keeps the output load off the flip-flop} 210 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 1760 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 1760 0 0 {name=l35 lab=bit3}
C {lab_pin.sym} 340 1760 0 1 {name=l36 lab=B3}
T {keeps the output load off the flip-flop} 730 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 820 0 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 0 0 0 {name=l37 lab=bit3_n}
C {lab_pin.sym} 860 0 0 1 {name=l38 lab=B3B}
T {keeps the output load off the flip-flop} 730 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 820 160 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 160 0 0 {name=l39 lab=bit4}
C {lab_pin.sym} 860 160 0 1 {name=l40 lab=B4}
T {keeps the output load off the flip-flop} 730 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 820 320 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 320 0 0 {name=l41 lab=bit4_n}
C {lab_pin.sym} 860 320 0 1 {name=l42 lab=B4B}
T {bitstream to the decimator} 730 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 820 480 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 480 0 0 {name=l43 lab=bit1}
C {lab_pin.sym} 860 480 0 1 {name=l44 lab=BS}
T {high only while S1 and J1 are both off} 730 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 820 640 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 760 620 0 0 {name=l45 lab=S1}
C {lab_pin.sym} 760 660 0 0 {name=l46 lab=J1}
C {lab_pin.sym} 880 640 0 1 {name=l47 lab=open1}
T {sd3 delay, 1 of 5 set the 1 ns gap at fast_cold} 730 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 800 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 800 0 0 {name=l48 lab=open1}
C {lab_pin.sym} 860 800 0 1 {name=l49 lab=open1_1}
T {sd3 delay, 2 of 5 set the 1 ns gap at fast_cold} 730 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 960 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 960 0 0 {name=l50 lab=open1_1}
C {lab_pin.sym} 860 960 0 1 {name=l51 lab=open1_2}
T {sd3 delay, 3 of 5 set the 1 ns gap at fast_cold} 730 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 1120 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1120 0 0 {name=l52 lab=open1_2}
C {lab_pin.sym} 860 1120 0 1 {name=l53 lab=open1_3}
T {sd3 delay, 4 of 5 set the 1 ns gap at fast_cold} 730 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 1280 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1280 0 0 {name=l54 lab=open1_3}
C {lab_pin.sym} 860 1280 0 1 {name=l55 lab=open1_4}
T {sd3 delay, 5 of 5 set the 1 ns gap at fast_cold} 730 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 820 1440 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1440 0 0 {name=l56 lab=open1_4}
C {lab_pin.sym} 860 1440 0 1 {name=l57 lab=open1_late}
T {turns S1 on after the gap, holds it while B1} 730 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 820 1600 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 1560 0 0 {name=l58 lab=open1_late}
C {lab_pin.sym} 740 1600 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 740 1640 0 0 {name=l60 lab=bit1}
C {lab_pin.sym} 900 1600 0 1 {name=l61 lab=s1_n}
T {two 4 um NMOS gates, ng 2} 730 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 820 1760 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 780 1760 0 0 {name=l62 lab=s1_n}
C {lab_pin.sym} 860 1760 0 1 {name=l63 lab=S1}
T {turns J1 on after the gap, holds it while not B1} 1250 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1340 0 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 -40 0 0 {name=l64 lab=open1_late}
C {lab_pin.sym} 1260 0 0 0 {name=l65 lab=J1}
C {lab_pin.sym} 1260 40 0 0 {name=l66 lab=bit1_n}
C {lab_pin.sym} 1420 0 0 1 {name=l67 lab=j1_n}
T {one 4 um NMOS gate, ng 2} 1250 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1340 160 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 160 0 0 {name=l68 lab=j1_n}
C {lab_pin.sym} 1380 160 0 1 {name=l69 lab=J1}
T {high only while S2 and J2 are both off} 1250 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1340 320 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 300 0 0 {name=l70 lab=S2}
C {lab_pin.sym} 1280 340 0 0 {name=l71 lab=J2}
C {lab_pin.sym} 1400 320 0 1 {name=l72 lab=open2}
T {sd3 delay, 1 of 5 set the 1 ns gap at fast_cold} 1250 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1340 480 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 480 0 0 {name=l73 lab=open2}
C {lab_pin.sym} 1380 480 0 1 {name=l74 lab=open2_1}
T {sd3 delay, 2 of 5 set the 1 ns gap at fast_cold} 1250 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1340 640 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 640 0 0 {name=l75 lab=open2_1}
C {lab_pin.sym} 1380 640 0 1 {name=l76 lab=open2_2}
T {sd3 delay, 3 of 5 set the 1 ns gap at fast_cold} 1250 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1340 800 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 800 0 0 {name=l77 lab=open2_2}
C {lab_pin.sym} 1380 800 0 1 {name=l78 lab=open2_3}
T {sd3 delay, 4 of 5 set the 1 ns gap at fast_cold} 1250 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1340 960 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 960 0 0 {name=l79 lab=open2_3}
C {lab_pin.sym} 1380 960 0 1 {name=l80 lab=open2_4}
T {sd3 delay, 5 of 5 set the 1 ns gap at fast_cold} 1250 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1340 1120 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 1120 0 0 {name=l81 lab=open2_4}
C {lab_pin.sym} 1380 1120 0 1 {name=l82 lab=open2_late}
T {turns S2 on after the gap, holds it while B2} 1250 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1340 1280 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 1240 0 0 {name=l83 lab=open2_late}
C {lab_pin.sym} 1260 1280 0 0 {name=l84 lab=S2}
C {lab_pin.sym} 1260 1320 0 0 {name=l85 lab=bit2}
C {lab_pin.sym} 1420 1280 0 1 {name=l86 lab=s2_n}
T {two 4 um NMOS gates, ng 2} 1250 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1340 1440 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 1440 0 0 {name=l87 lab=s2_n}
C {lab_pin.sym} 1380 1440 0 1 {name=l88 lab=S2}
T {turns J2 on after the gap, holds it while not B2} 1250 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1340 1600 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1260 1560 0 0 {name=l89 lab=open2_late}
C {lab_pin.sym} 1260 1600 0 0 {name=l90 lab=J2}
C {lab_pin.sym} 1260 1640 0 0 {name=l91 lab=bit2_n}
C {lab_pin.sym} 1420 1600 0 1 {name=l92 lab=j2_n}
T {one 4 um NMOS gate, ng 2} 1250 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1340 1760 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1300 1760 0 0 {name=l93 lab=j2_n}
C {lab_pin.sym} 1380 1760 0 1 {name=l94 lab=J2}
T {high only while S3 and J3 are both off} 1770 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1860 0 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1800 -20 0 0 {name=l95 lab=S3}
C {lab_pin.sym} 1800 20 0 0 {name=l96 lab=J3}
C {lab_pin.sym} 1920 0 0 1 {name=l97 lab=open3}
T {sd3 delay, 1 of 5 set the 1 ns gap at fast_cold} 1770 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1860 160 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 160 0 0 {name=l98 lab=open3}
C {lab_pin.sym} 1900 160 0 1 {name=l99 lab=open3_1}
T {sd3 delay, 2 of 5 set the 1 ns gap at fast_cold} 1770 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1860 320 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 320 0 0 {name=l100 lab=open3_1}
C {lab_pin.sym} 1900 320 0 1 {name=l101 lab=open3_2}
T {sd3 delay, 3 of 5 set the 1 ns gap at fast_cold} 1770 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1860 480 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 480 0 0 {name=l102 lab=open3_2}
C {lab_pin.sym} 1900 480 0 1 {name=l103 lab=open3_3}
T {sd3 delay, 4 of 5 set the 1 ns gap at fast_cold} 1770 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1860 640 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 640 0 0 {name=l104 lab=open3_3}
C {lab_pin.sym} 1900 640 0 1 {name=l105 lab=open3_4}
T {sd3 delay, 5 of 5 set the 1 ns gap at fast_cold} 1770 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1860 800 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 800 0 0 {name=l106 lab=open3_4}
C {lab_pin.sym} 1900 800 0 1 {name=l107 lab=open3_late}
T {turns S3 on after the gap, holds it while B3} 1770 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1860 960 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1780 920 0 0 {name=l108 lab=open3_late}
C {lab_pin.sym} 1780 960 0 0 {name=l109 lab=S3}
C {lab_pin.sym} 1780 1000 0 0 {name=l110 lab=bit3}
C {lab_pin.sym} 1940 960 0 1 {name=l111 lab=s3_n}
T {two 4 um NMOS gates, ng 2} 1770 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1860 1120 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 1120 0 0 {name=l112 lab=s3_n}
C {lab_pin.sym} 1900 1120 0 1 {name=l113 lab=S3}
T {turns J3 on after the gap, holds it while not B3} 1770 1205 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1860 1280 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1780 1240 0 0 {name=l114 lab=open3_late}
C {lab_pin.sym} 1780 1280 0 0 {name=l115 lab=J3}
C {lab_pin.sym} 1780 1320 0 0 {name=l116 lab=bit3_n}
C {lab_pin.sym} 1940 1280 0 1 {name=l117 lab=j3_n}
T {one 4 um NMOS gate, ng 2} 1770 1365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1860 1440 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 1440 0 0 {name=l118 lab=j3_n}
C {lab_pin.sym} 1900 1440 0 1 {name=l119 lab=J3}
T {high only while S4 and J4 are both off} 1770 1525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1860 1600 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1800 1580 0 0 {name=l120 lab=S4}
C {lab_pin.sym} 1800 1620 0 0 {name=l121 lab=J4}
C {lab_pin.sym} 1920 1600 0 1 {name=l122 lab=open4}
T {sd3 delay, 1 of 5 set the 1 ns gap at fast_cold} 1770 1685 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1860 1760 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1820 1760 0 0 {name=l123 lab=open4}
C {lab_pin.sym} 1900 1760 0 1 {name=l124 lab=open4_1}
T {sd3 delay, 2 of 5 set the 1 ns gap at fast_cold} 2290 -75 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2380 0 0 0 {name=x49 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 0 0 0 {name=l125 lab=open4_1}
C {lab_pin.sym} 2420 0 0 1 {name=l126 lab=open4_2}
T {sd3 delay, 3 of 5 set the 1 ns gap at fast_cold} 2290 85 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2380 160 0 0 {name=x50 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 160 0 0 {name=l127 lab=open4_2}
C {lab_pin.sym} 2420 160 0 1 {name=l128 lab=open4_3}
T {sd3 delay, 4 of 5 set the 1 ns gap at fast_cold} 2290 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2380 320 0 0 {name=x51 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 320 0 0 {name=l129 lab=open4_3}
C {lab_pin.sym} 2420 320 0 1 {name=l130 lab=open4_4}
T {sd3 delay, 5 of 5 set the 1 ns gap at fast_cold} 2290 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2380 480 0 0 {name=x52 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 480 0 0 {name=l131 lab=open4_4}
C {lab_pin.sym} 2420 480 0 1 {name=l132 lab=open4_late}
T {turns S4 on after the gap, holds it while B4} 2290 565 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2380 640 0 0 {name=x53 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2300 600 0 0 {name=l133 lab=open4_late}
C {lab_pin.sym} 2300 640 0 0 {name=l134 lab=S4}
C {lab_pin.sym} 2300 680 0 0 {name=l135 lab=bit4}
C {lab_pin.sym} 2460 640 0 1 {name=l136 lab=s4_n}
T {two 4 um NMOS gates, ng 2} 2290 725 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2380 800 0 0 {name=x54 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 800 0 0 {name=l137 lab=s4_n}
C {lab_pin.sym} 2420 800 0 1 {name=l138 lab=S4}
T {turns J4 on after the gap, holds it while not B4} 2290 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2380 960 0 0 {name=x55 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2300 920 0 0 {name=l139 lab=open4_late}
C {lab_pin.sym} 2300 960 0 0 {name=l140 lab=J4}
C {lab_pin.sym} 2300 1000 0 0 {name=l141 lab=bit4_n}
C {lab_pin.sym} 2460 960 0 1 {name=l142 lab=j4_n}
T {one 4 um NMOS gate, ng 2} 2290 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2380 1120 0 0 {name=x56 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 1120 0 0 {name=l143 lab=j4_n}
C {lab_pin.sym} 2420 1120 0 1 {name=l144 lab=J4}
