* bitline precharge row of four columns: PCB low charges each bitline to VDD
.subckt rom_precharge BL0 BL1 BL2 BL3 PCB VDD
X0 BL0 PCB VDD rom_precharge_col
X1 BL1 PCB VDD rom_precharge_col
X2 BL2 PCB VDD rom_precharge_col
X3 BL3 PCB VDD rom_precharge_col
.ends rom_precharge

* one column: ten equal fingers of 0.42 um on one diffusion
.subckt rom_precharge_col BL PCB VDD
XM0 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM1 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM2 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM3 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM4 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM5 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM6 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM7 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM8 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM9 BL PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends rom_precharge_col
