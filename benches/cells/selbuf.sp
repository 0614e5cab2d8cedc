select buffer into the S0 and S0B lines of eight rom_colmux8, 32 pass gates of 0.42 um on each output
* cells: rom_selbuf rom_colmux8
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 pulse(0 {vdd} 0.2n 30p 30p 2n 4n)
Xbuf a s sb vdd vss rom_selbuf

* the tree inputs sit at 0 V with the precharge off, the heaviest gate load, because every pass channel that turns on is then inverted
Xm0 vss vss vss vss vss vss vss vss out0 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm1 vss vss vss vss vss vss vss vss out1 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm2 vss vss vss vss vss vss vss vss out2 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm3 vss vss vss vss vss vss vss vss out3 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm4 vss vss vss vss vss vss vss vss out4 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm5 vss vss vss vss vss vss vss vss out5 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm6 vss vss vss vss vss vss vss vss out6 s sb vss vdd vss vdd vdd vdd vss rom_colmux8
Xm7 vss vss vss vss vss vss vss vss out7 s sb vss vdd vss vdd vdd vdd vss rom_colmux8

.control
set num_threads=1
tran 2p 4.4n
let half = v(vdd)[0] / 2
meas tran s_up trig v(a) val=$&half rise=1 targ v(s) val=$&half rise=1
meas tran s_down trig v(a) val=$&half fall=1 targ v(s) val=$&half fall=1
meas tran sb_down trig v(a) val=$&half rise=1 targ v(sb) val=$&half fall=1
meas tran sb_up trig v(a) val=$&half fall=1 targ v(sb) val=$&half rise=1
let s_rise_ps = s_up * 1e12
let s_fall_ps = s_down * 1e12
let sb_rise_ps = sb_up * 1e12
let sb_fall_ps = sb_down * 1e12
let delay_ps = max(max(s_rise_ps, s_fall_ps), max(sb_rise_ps, sb_fall_ps))
echo "s_rise_ps = $&s_rise_ps"
echo "s_fall_ps = $&s_fall_ps"
echo "sb_rise_ps = $&sb_rise_ps"
echo "sb_fall_ps = $&sb_fall_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
