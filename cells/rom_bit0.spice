* NOR ROM bit cell storing 0: the drain is contacted to the bitline
.subckt rom_bit0 BL WL VSS
XM0 BL WL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends rom_bit0
