* select buffer of one address bit: S follows A and SB is its inverse, for the multiplexer trees and block enables
.subckt rom_selbuf A S SB VDD VSS
XN1 SB A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 SB A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 SB A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 SB A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN3 S SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 S SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 S SB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP4 S SB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_selbuf
