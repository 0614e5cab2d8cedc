* column multiplexer of two inputs: IN<m> reaches OUT when S0 is m; the output is precharged
.subckt rom_colmux2 IN0 IN1 OUT S0 S0B PCB VDD VSS
XM0 IN0 S0B OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XM1 IN1 S0 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 OUT PCB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends rom_colmux2
