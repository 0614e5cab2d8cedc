* ports of the small cell that the LEF writer's tests draw, in an order unlike that of its labels
.subckt lef_tiny CLK A0 Q0 VDD VSS
.ends lef_tiny
