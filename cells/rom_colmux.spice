* column multiplexer of four inputs: IN<m> reaches OUT when S1 S0 spell m; every merge is precharged
.subckt rom_colmux IN0 IN1 IN2 IN3 OUT S0 S0B S1 S1B PCB VDD VSS
XM0 IN0 S0B N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM1 IN1 S0 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM2 IN2 S0B N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM3 IN3 S0 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM4 N0 S1B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM5 N1 S1 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* precharge of the merged nodes while PCB is low
XP0 N0 PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP1 N1 PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XP2 OUT PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends rom_colmux
