* column multiplexer of eight inputs, built from two four-input trees and a last level
.subckt rom_colmux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT S0 S0B S1 S1B S2 S2B PCB VDD VSS
X0 IN0 IN1 IN2 IN3 L S0 S0B S1 S1B PCB VDD VSS rom_colmux
X1 IN4 IN5 IN6 IN7 R S0 S0B S1 S1B PCB VDD VSS rom_colmux
XM0 L S2B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM1 R S2 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 OUT PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends rom_colmux8
