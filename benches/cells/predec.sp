predecoder into sixteen row decoders on each line
* cells: rom_predec rom_rowdec
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
* A0 rises then falls with A1 low, so P1 rises and falls and P0 does the reverse
Va0 a0 0 pulse(0 {vdd} 0.2n 30p 30p 2n 4n)
Va1 a1 0 0
Xpre a0 a1 p0 p1 p2 p3 vdd vss rom_predec

Xl0_0 p0 vdd vdd x0_0 vdd vss rom_rowdec
Xl0_1 p0 vdd vdd x0_1 vdd vss rom_rowdec
Xl0_2 p0 vdd vdd x0_2 vdd vss rom_rowdec
Xl0_3 p0 vdd vdd x0_3 vdd vss rom_rowdec
Xl0_4 p0 vdd vdd x0_4 vdd vss rom_rowdec
Xl0_5 p0 vdd vdd x0_5 vdd vss rom_rowdec
Xl0_6 p0 vdd vdd x0_6 vdd vss rom_rowdec
Xl0_7 p0 vdd vdd x0_7 vdd vss rom_rowdec
Xl0_8 p0 vdd vdd x0_8 vdd vss rom_rowdec
Xl0_9 p0 vdd vdd x0_9 vdd vss rom_rowdec
Xl0_10 p0 vdd vdd x0_10 vdd vss rom_rowdec
Xl0_11 p0 vdd vdd x0_11 vdd vss rom_rowdec
Xl0_12 p0 vdd vdd x0_12 vdd vss rom_rowdec
Xl0_13 p0 vdd vdd x0_13 vdd vss rom_rowdec
Xl0_14 p0 vdd vdd x0_14 vdd vss rom_rowdec
Xl0_15 p0 vdd vdd x0_15 vdd vss rom_rowdec
Xl1_0 p1 vdd vdd x1_0 vdd vss rom_rowdec
Xl1_1 p1 vdd vdd x1_1 vdd vss rom_rowdec
Xl1_2 p1 vdd vdd x1_2 vdd vss rom_rowdec
Xl1_3 p1 vdd vdd x1_3 vdd vss rom_rowdec
Xl1_4 p1 vdd vdd x1_4 vdd vss rom_rowdec
Xl1_5 p1 vdd vdd x1_5 vdd vss rom_rowdec
Xl1_6 p1 vdd vdd x1_6 vdd vss rom_rowdec
Xl1_7 p1 vdd vdd x1_7 vdd vss rom_rowdec
Xl1_8 p1 vdd vdd x1_8 vdd vss rom_rowdec
Xl1_9 p1 vdd vdd x1_9 vdd vss rom_rowdec
Xl1_10 p1 vdd vdd x1_10 vdd vss rom_rowdec
Xl1_11 p1 vdd vdd x1_11 vdd vss rom_rowdec
Xl1_12 p1 vdd vdd x1_12 vdd vss rom_rowdec
Xl1_13 p1 vdd vdd x1_13 vdd vss rom_rowdec
Xl1_14 p1 vdd vdd x1_14 vdd vss rom_rowdec
Xl1_15 p1 vdd vdd x1_15 vdd vss rom_rowdec
Xl2_0 p2 vdd vdd x2_0 vdd vss rom_rowdec
Xl2_1 p2 vdd vdd x2_1 vdd vss rom_rowdec
Xl2_2 p2 vdd vdd x2_2 vdd vss rom_rowdec
Xl2_3 p2 vdd vdd x2_3 vdd vss rom_rowdec
Xl2_4 p2 vdd vdd x2_4 vdd vss rom_rowdec
Xl2_5 p2 vdd vdd x2_5 vdd vss rom_rowdec
Xl2_6 p2 vdd vdd x2_6 vdd vss rom_rowdec
Xl2_7 p2 vdd vdd x2_7 vdd vss rom_rowdec
Xl2_8 p2 vdd vdd x2_8 vdd vss rom_rowdec
Xl2_9 p2 vdd vdd x2_9 vdd vss rom_rowdec
Xl2_10 p2 vdd vdd x2_10 vdd vss rom_rowdec
Xl2_11 p2 vdd vdd x2_11 vdd vss rom_rowdec
Xl2_12 p2 vdd vdd x2_12 vdd vss rom_rowdec
Xl2_13 p2 vdd vdd x2_13 vdd vss rom_rowdec
Xl2_14 p2 vdd vdd x2_14 vdd vss rom_rowdec
Xl2_15 p2 vdd vdd x2_15 vdd vss rom_rowdec
Xl3_0 p3 vdd vdd x3_0 vdd vss rom_rowdec
Xl3_1 p3 vdd vdd x3_1 vdd vss rom_rowdec
Xl3_2 p3 vdd vdd x3_2 vdd vss rom_rowdec
Xl3_3 p3 vdd vdd x3_3 vdd vss rom_rowdec
Xl3_4 p3 vdd vdd x3_4 vdd vss rom_rowdec
Xl3_5 p3 vdd vdd x3_5 vdd vss rom_rowdec
Xl3_6 p3 vdd vdd x3_6 vdd vss rom_rowdec
Xl3_7 p3 vdd vdd x3_7 vdd vss rom_rowdec
Xl3_8 p3 vdd vdd x3_8 vdd vss rom_rowdec
Xl3_9 p3 vdd vdd x3_9 vdd vss rom_rowdec
Xl3_10 p3 vdd vdd x3_10 vdd vss rom_rowdec
Xl3_11 p3 vdd vdd x3_11 vdd vss rom_rowdec
Xl3_12 p3 vdd vdd x3_12 vdd vss rom_rowdec
Xl3_13 p3 vdd vdd x3_13 vdd vss rom_rowdec
Xl3_14 p3 vdd vdd x3_14 vdd vss rom_rowdec
Xl3_15 p3 vdd vdd x3_15 vdd vss rom_rowdec

.control
set num_threads=1
tran 2p 4.4n
let half = v(vdd)[0] / 2
meas tran up trig v(a0) val=$&half rise=1 targ v(p1) val=$&half rise=1
meas tran down trig v(a0) val=$&half fall=1 targ v(p1) val=$&half fall=1
meas tran other_down trig v(a0) val=$&half rise=1 targ v(p0) val=$&half fall=1
meas tran other_up trig v(a0) val=$&half fall=1 targ v(p0) val=$&half rise=1
let delay_rise_ps = up * 1e12
let delay_fall_ps = down * 1e12
let other_fall_ps = other_down * 1e12
let other_rise_ps = other_up * 1e12
let delay_ps = max(max(delay_rise_ps, delay_fall_ps), max(other_fall_ps, other_rise_ps))
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
