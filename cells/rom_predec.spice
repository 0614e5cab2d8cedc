* 2-to-4 predecoder: P<w> is high for the input word w = A1 A0
.subckt rom_predec A0 A1 P0 P1 P2 P3 VDD VSS
X0 A0 A0B VDD VSS rom_predec_inv
X1 A1 A1B VDD VSS rom_predec_inv
X2 A0B A1B P0 VDD VSS rom_predec_and
X3 A0 A1B P1 VDD VSS rom_predec_and
X4 A0B A1 P2 VDD VSS rom_predec_and
X5 A0 A1 P3 VDD VSS rom_predec_and
.ends rom_predec

* input inverter of two fingers
.subckt rom_predec_inv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_predec_inv

* nand2 and a four-finger line driver
.subckt rom_predec_and A B P VDD VSS
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Q B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Q A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Q B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN3 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 P Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP4 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP5 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP6 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_predec_and
