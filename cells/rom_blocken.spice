* block enable: BCLK = CLK and SEL drives the wordline drivers, PCB = not (CLKP and SEL) the precharge
.subckt rom_blocken BA BB ENL CLK CLKP BCLK PCB VDD VSS
* SEL is the AND of the block's address lines and the latched enable
XN1 N1 BA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 N2 BB N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 SELB ENL N2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 SELB BA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 SELB BB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP3 SELB ENL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN4 SEL SELB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4 SEL SELB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
* wordline clock
X1 SEL CLK BCLKB VDD VSS rom_blocken_nand2
X2 BCLKB BCLK VDD VSS rom_blocken_inv4
* precharge clock, buffered by four and sixteen fingers, so that PCB is off before a wordline rises
X3 SEL CLKP PC VDD VSS rom_blocken_nand2
X4 PC PCX VDD VSS rom_blocken_inv4
X5 PCX PCB VDD VSS rom_blocken_inv4
X6 PCX PCB VDD VSS rom_blocken_inv4
X7 PCX PCB VDD VSS rom_blocken_inv4
X8 PCX PCB VDD VSS rom_blocken_inv4
.ends rom_blocken

.subckt rom_blocken_nand2 A B Y VDD VSS
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_blocken_nand2

.subckt rom_blocken_inv2 A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_blocken_inv2

.subckt rom_blocken_inv4 A Y VDD VSS
X1 A Y VDD VSS rom_blocken_inv2
X2 A Y VDD VSS rom_blocken_inv2
.ends rom_blocken_inv4
