* small, written by hand in the form of a Magic rc extraction
.subckt small A B OUT VSS
X0 OUT A__n1 VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
R0 A A__n1 12.5
R1 OUT OUT__p2 3.1
C0 A VSS 2.0e-15
C1 A__n1 VSS 3f
C2 A__n1 B 0.5f
C3 OUT__p2 A 1.25e-15
C4 B VSS 4e-15
C5 A A__n1 7e-15
C6 AB VSS 1e-13
C7 OUT VSS 0.25f
C8 VSS B__q1 6.5e-15
C9 A__n1
+ OUT 0.125f
.ends small
