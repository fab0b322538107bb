v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate.sch    transmission gate switch} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -220 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=A}
C {iopin.sym} 0 -180 0 0 {name=p4 lab=B}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=EN}
C {ipin.sym} 0 -140 0 0 {name=p6 lab=ENB}
T {short nmos, 1 um: about 10 kOhm at midrail, slow_cold} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 220 -80 0 1 {name=l2 lab=A}
C {lab_pin.sym} 220 -20 0 1 {name=l3 lab=B}
C {lab_pin.sym} 220 -50 0 1 {name=l4 lab=VSS}
T {pmos twice as wide for the upper half of the range} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 80 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 220 50 0 1 {name=l6 lab=A}
C {lab_pin.sym} 220 110 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 80 0 1 {name=l8 lab=VDD}
