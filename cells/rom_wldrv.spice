* wordline driver: WL = X and CLK, through a small nand2 and a four-finger inverter
.subckt rom_wldrv X CLK WL VDD VSS
XN1 N1 X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 WLB CLK N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* the pull-up on X is off in standby and on no timing path, so it is long
XP1 WLB X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.5
XP2 WLB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XN3 WL WLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 WL WLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 WL WLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 WL WLB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* the output pull-ups take their source from CLK, which is low in standby, so they do not leak then
XP3 WL WLB CLK VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP4 WL WLB CLK VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP5 WL WLB CLK VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
XP6 WL WLB CLK VDD sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
.ends rom_wldrv
