* row decoder: X is the AND of one line from each of two predecode groups
.subckt rom_rowdec2 A B X VDD VSS
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 XB B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 XB A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 XB B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN4 X XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4 X XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_rowdec2
