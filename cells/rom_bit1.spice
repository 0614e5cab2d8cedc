* NOR ROM bit cell storing 1: the same device with its drain left off the bitline
.subckt rom_bit1 BL WL VSS
XM0 DRAIN WL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends rom_bit1
