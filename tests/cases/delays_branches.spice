* a wordline driven at one piece, with a branch of two pieces and a branch of one, each ending at a gate,
* a gate at its named node, and a resistor on to another net
.subckt branches IN WL VDD VSS
XN WL__a_1_1t0 IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP WL__a_1_1t0 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
R0 WL__a_1_1t0 WL 100
R1 WL__a_1_1t0 WL__a_1_1t1 250
R2 WL__a_1_1t1 WL__a_1_1t2 50
R3 WL__a_1_1t0 WL__a_1_1t3 320
R4 WL__a_1_1t2 OTHER 5000
XL0 bl0_0 WL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XL2 bl3_1 WL__a_1_1t2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XL3 bl0_1 WL__a_1_1t3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XL4 VSS OTHER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends branches
