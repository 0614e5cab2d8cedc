gate nets of a pass gate held low and left weakly high
.include netlists.inc
.include corner.inc

Vdd vdd 0 1.2
Vss vss 0 0
Vin in 0 1.2
Ven en 0 1.2
Xdut in en out vdd vss power_top

.control
set filetype=ascii
op
write held.raw
alter vin dc = 0
op
write weak.raw
.endc
.end
