* clock and enable control: EN is latched while CLK is low, MEN = CLK and the latched enable
.subckt rom_ctrl CLK EN CLKB ENL MEN VDD VSS
* the inverted clock runs to every block enable and sense cell of a macro
XN3 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP4 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP5 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP6 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
X1 EN ENB VDD VSS rom_ctrl_inv
* nand latch, open while CLKB is high
X2 ENB CLKB RB VDD VSS rom_ctrl_nand2
X3 EN CLKB SB VDD VSS rom_ctrl_nand2
X4 SB ENLB ENL VDD VSS rom_ctrl_nand2
X5 ENL RB ENLB VDD VSS rom_ctrl_nand2
* master enable of the sense cells
X6 CLK ENL MENB VDD VSS rom_ctrl_nand2
XN1 MEN MENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 MEN MENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 MEN MENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 MEN MENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_ctrl

.subckt rom_ctrl_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_ctrl_inv

* A is the input next to ground
.subckt rom_ctrl_nand2 A B Y VDD VSS
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_ctrl_nand2
