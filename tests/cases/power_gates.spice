* an inverter, a pass gate and a second inverter whose input is the pass gate's output
.subckt power_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ w=0.48 l=0.35
.ends power_inv

.subckt power_top IN EN OUT VDD VSS
X1 IN MID VDD VSS power_inv
XT MID EN HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 HOLD OUT VDD VSS power_inv
.ends power_top
