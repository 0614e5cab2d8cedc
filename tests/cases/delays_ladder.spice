* a wordline of three pieces beyond its named node, and a branch off the first
.subckt ladder WL VSS
R0 WL WL__a_1_1t0 100
R1 WL__a_1_1t0 WL__a_1_1t1 250
R2 WL__a_1_1t1 WL__a_1_1t2 50
R3 WL__a_1_1t0 WL__a_1_1t3 320
R4 WL__a_1_1t2 OTHER 5000
C0 WL__a_1_1t2 VSS 1f
.ends ladder
