* 3-to-8 predecoder: P<w> is high for the input word w = A2 A1 A0
.subckt rom_predec3 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS
X0 A0 A0B VDD VSS rom_predec3_inv
X1 A1 A1B VDD VSS rom_predec3_inv
X2 A2 A2B VDD VSS rom_predec3_inv
X3 A0B A1B A2B P0 VDD VSS rom_predec3_and
X4 A0 A1B A2B P1 VDD VSS rom_predec3_and
X5 A0B A1 A2B P2 VDD VSS rom_predec3_and
X6 A0 A1 A2B P3 VDD VSS rom_predec3_and
X7 A0B A1B A2 P4 VDD VSS rom_predec3_and
X8 A0 A1B A2 P5 VDD VSS rom_predec3_and
X9 A0B A1 A2 P6 VDD VSS rom_predec3_and
X10 A0 A1 A2 P7 VDD VSS rom_predec3_and
.ends rom_predec3

* input inverter of two fingers
.subckt rom_predec3_inv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_predec3_inv

* nand3 and a four-finger line driver
.subckt rom_predec3_and A B C P VDD VSS
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 N2 B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 Q C N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Q A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Q B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP3 Q C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN4 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN7 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP5 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP6 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP7 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_predec3_and
