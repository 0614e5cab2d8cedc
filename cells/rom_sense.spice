* sense inverter with its precharge and hold, and a master-slave output register; Q follows SN
.subckt rom_sense SN PCS MEN CLKB Q VDD VSS
* SN is pulled to VDD whenever PCS is low: each low phase once the master has closed, and all of standby
XPRE SN PCS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
* a weak keeper holds SN high while the sense output is low
XKEEP SN SO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=1
XN0 SO SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 SO SN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
* master: nand latch open while MEN is high
X1 SO MEN SM VDD VSS rom_sense_nand2
X2 SM MEN RM VDD VSS rom_sense_nand2
X3 RM MQ MQB VDD VSS rom_sense_nand2
X4 MQB SM MQ VDD VSS rom_sense_nand2
* slave: nand latch open while CLKB is high
X5 MQ CLKB SS VDD VSS rom_sense_nand2
X6 SS CLKB SR VDD VSS rom_sense_nand2
X7 SR SQ SQB VDD VSS rom_sense_nand2
X8 SQB SS SQ VDD VSS rom_sense_nand2
XN1 Q SQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Q SQ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Q SQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Q SQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_sense

.subckt rom_sense_nand2 A B Y VDD VSS
XN1 N1 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_sense_nand2
