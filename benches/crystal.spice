* Butterworth-Van Dyke crystal, motional arm and C0
* ikick holds the motional current at i0 through the operating point and lets go within 1 ns,
* so a transient starts with that current in lm; i0 = 0 leaves the crystal at rest
.subckt crystal XI XO r1=60 i0=0
lm XI nm 9.4m
cm nm nr 4f
rm nr XO {r1}
c0 XI XO 2p
ikick nm XI pwl(0 {i0} 1n 0)
.ends crystal

* package and board
.subckt board XI XO VSS
cpins XI XO 1p
cxi XI VSS 2p
cxo XO VSS 2p
.ends board
