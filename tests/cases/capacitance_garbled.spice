* garbled, a capacitor line cut short
.subckt garbled A VSS
R0 A A__n1 12.5
C0 A VSS 2.0e-15
C1 A__n1 VSS
C2 A__n1 VSS 3e-15
.ends garbled
