* a three by three tile with round wire capacitances, for the wiring reader
.subckt tile BL0 BL1 BL2 WL0 WL1 WL2 VSS
X0 BL1 WL1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C0 BL1 VSS 3e-16
C1 BL0 BL1 1.5e-16
C2 BL1 WL1 1.5e-16
C3 WL1 VSS 1.5e-16
C4 WL0 WL1 1.5e-16
C5 BL0 VSS 9e-16
.ends tile
