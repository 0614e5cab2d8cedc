eight-input column mux, each input passed to a sense node in its own copy
* cells: rom_colmux8 rom_sense
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
* every node precharged until 1 ns, then the selected input falls
Vpcb pcb 0 pwl(0 0 1n 0 1.03n {vdd})
Vin fall 0 pwl(0 {vdd} 1.5n {vdd} 1.53n 0)

Xm0 fall vdd vdd vdd vdd vdd vdd vdd out0 vss vdd vss vdd vss vdd pcb vdd vss rom_colmux8
Xs0 out0 vdd vdd vss q0 vdd vss rom_sense
Xm1 vdd fall vdd vdd vdd vdd vdd vdd out1 vdd vss vss vdd vss vdd pcb vdd vss rom_colmux8
Xs1 out1 vdd vdd vss q1 vdd vss rom_sense
Xm2 vdd vdd fall vdd vdd vdd vdd vdd out2 vss vdd vdd vss vss vdd pcb vdd vss rom_colmux8
Xs2 out2 vdd vdd vss q2 vdd vss rom_sense
Xm3 vdd vdd vdd fall vdd vdd vdd vdd out3 vdd vss vdd vss vss vdd pcb vdd vss rom_colmux8
Xs3 out3 vdd vdd vss q3 vdd vss rom_sense
Xm4 vdd vdd vdd vdd fall vdd vdd vdd out4 vss vdd vss vdd vdd vss pcb vdd vss rom_colmux8
Xs4 out4 vdd vdd vss q4 vdd vss rom_sense
Xm5 vdd vdd vdd vdd vdd fall vdd vdd out5 vdd vss vss vdd vdd vss pcb vdd vss rom_colmux8
Xs5 out5 vdd vdd vss q5 vdd vss rom_sense
Xm6 vdd vdd vdd vdd vdd vdd fall vdd out6 vss vdd vdd vss vdd vss pcb vdd vss rom_colmux8
Xs6 out6 vdd vdd vss q6 vdd vss rom_sense
Xm7 vdd vdd vdd vdd vdd vdd vdd fall out7 vdd vss vdd vss vdd vss pcb vdd vss rom_colmux8
Xs7 out7 vdd vdd vss q7 vdd vss rom_sense

.control
set num_threads=1
tran 2p 4n
let half = v(vdd)[0] / 2
meas tran t0 trig v(fall) val=$&half fall=1 targ v(out0) val=$&half fall=1
meas tran t1 trig v(fall) val=$&half fall=1 targ v(out1) val=$&half fall=1
meas tran t2 trig v(fall) val=$&half fall=1 targ v(out2) val=$&half fall=1
meas tran t3 trig v(fall) val=$&half fall=1 targ v(out3) val=$&half fall=1
meas tran t4 trig v(fall) val=$&half fall=1 targ v(out4) val=$&half fall=1
meas tran t5 trig v(fall) val=$&half fall=1 targ v(out5) val=$&half fall=1
meas tran t6 trig v(fall) val=$&half fall=1 targ v(out6) val=$&half fall=1
meas tran t7 trig v(fall) val=$&half fall=1 targ v(out7) val=$&half fall=1
let worst = max(max(max(t0, t1), max(t2, t3)), max(max(t4, t5), max(t6, t7)))
let best = min(min(min(t0, t1), min(t2, t3)), min(min(t4, t5), min(t6, t7)))
let mux_ps = worst * 1e12
let mux_best_ps = best * 1e12
echo "mux_ps = $&mux_ps"
echo "mux_best_ps = $&mux_best_ps"
.endc
.end
