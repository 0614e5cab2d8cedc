* clock and enable control: EN is latched while CLK is low, MEN = CLK and the latched enable,
* CLKB = not CLK while the macro is enabled or has just read, CLKP = CLKB and not MEN, PCS = not CLKP while enabled
.subckt rom_ctrl CLK EN CLKB CLKP ENL MEN PCS VDD VSS
* nand latch of EN, open while the local inverted clock CLKI is high
X1 CLK CLKI VDD VSS rom_ctrl_inv
X2 EN ENB VDD VSS rom_ctrl_inv
X3 ENB CLKI RB VDD VSS rom_ctrl_nand2
X4 EN CLKI SB VDD VSS rom_ctrl_nand2
X5 SB ENLB ENLQ VDD VSS rom_ctrl_nand2
X6 ENLQ RB ENLB VDD VSS rom_ctrl_nand2
* the ENL line to the block enables has a driver of its own, so that it does not slow the latch
XN12 ENL ENLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN13 ENL ENLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN14 ENL ENLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN15 ENL ENLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP11 ENL ENLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP12 ENL ENLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP13 ENL ENLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP14 ENL ENLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
* ENH holds the latched enable through the low phase after each high phase: set by MEN, cleared by CLK and ENLB
X7 ENLB CLK RHB VDD VSS rom_ctrl_nand2
X8 RHB ENH ENHB VDD VSS rom_ctrl_nand2
X9 ENHB MENB ENH VDD VSS rom_ctrl_nand2
X10 ENH ENLQ ENAB VDD VSS rom_ctrl_nor2
* CLKB = nor(CLK, ENAB), its pull-ups fed from VCLKB through six header pfets
XH1 VCLKB ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XH2 VCLKB ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XH3 VCLKB ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XH4 VCLKB ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XH5 VCLKB ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XH6 VCLKB ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP3 CLKB CLK VCLKB VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP4 CLKB CLK VCLKB VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP5 CLKB CLK VCLKB VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP6 CLKB CLK VCLKB VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN3 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* holds CLKB low in standby
XN11 CLKB ENAB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* master enable of the sense cells
X11 CLK ENLQ MENB VDD VSS rom_ctrl_nand2
XN1 MEN MENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 MEN MENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 MEN MENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 MEN MENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
* CLKP = nor(CLK, MEN, ENAB): falls with CLK and rises only once MEN has fallen; VCLKM is pulled low while
* MEN is high, and the ENAB pull-down has a dummy pfet with both ends on VCLKM
XHP1 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XHP2 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XHP3 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XHP4 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XHP5 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XHP6 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XHP7 VCLKP ENAB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPM1 VCLKM MEN VCLKP VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPM2 VCLKM MEN VCLKP VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPM3 VCLKM MEN VCLKP VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPM4 VCLKM MEN VCLKP VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPM5 VCLKM MEN VCLKP VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XNM1 VCLKM MEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNM2 VCLKM MEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNM3 VCLKM MEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNM4 VCLKM MEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNM5 VCLKM MEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC1 CLKP CLK VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPC2 CLKP CLK VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPC3 CLKP CLK VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPC4 CLKP CLK VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPC5 CLKP CLK VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPC6 CLKP CLK VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XNC1 CLKP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC2 CLKP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC3 CLKP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC4 CLKP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC5 CLKP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC6 CLKP CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNE CLKP ENAB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPE VCLKM ENAB VCLKM VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
* precharge gate of the sense nodes and block multiplexers: PCS = nor(CLKP, ENAB), buffered
X12 CLKP ENAB PCSX VDD VSS rom_ctrl_nor2
X13 PCSX PCSB VDD VSS rom_ctrl_inv
XNS1 PCS PCSB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS2 PCS PCSB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS3 PCS PCSB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS4 PCS PCSB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS1 PCS PCSB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPS2 PCS PCSB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPS3 PCS PCSB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XPS4 PCS PCSB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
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

* A is the input next to the supply
.subckt rom_ctrl_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 P1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP2 Y B P1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_ctrl_nor2
