* A small cell in the form of Magic's extracted netlist, for the reducer's tests
.subckt cell A B G VSS
X0 A G n1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 n1 G A VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 A f1 VSS rsil l=10u w=0.5u
X3 f1 f2 VSS rsil l=10u w=0.5u
X4 f2 B VSS rsil l=10u w=0.5u
X5 d1 d1 VSS rsil l=10u w=0.5u
C0 f1 VSS 2f
C1 A B 1f
C2 B A 3f
Cw9 fl VSS 5f
Rfloat0 fl 0 1e15
.ends cell
