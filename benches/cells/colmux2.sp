two-input column mux, each input passed to a sense node in its own copy
* cells: rom_colmux2 rom_sense
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
* every node precharged until 1 ns, then the selected input falls
Vpcb pcb 0 pwl(0 0 1n 0 1.03n {vdd})
Vin fall 0 pwl(0 {vdd} 1.5n {vdd} 1.53n 0)

Xm0 fall vdd out0 vss vdd pcb vdd vss rom_colmux2
Xs0 out0 vdd vdd vss q0 vdd vss rom_sense
Xm1 vdd fall out1 vdd vss pcb vdd vss rom_colmux2
Xs1 out1 vdd vdd vss q1 vdd vss rom_sense

.control
set num_threads=1
tran 2p 4n
let half = v(vdd)[0] / 2
meas tran t0 trig v(fall) val=$&half fall=1 targ v(out0) val=$&half fall=1
meas tran t1 trig v(fall) val=$&half fall=1 targ v(out1) val=$&half fall=1
let mux_ps = max(t0, t1) * 1e12
let mux_best_ps = min(t0, t1) * 1e12
echo "mux_ps = $&mux_ps"
echo "mux_best_ps = $&mux_best_ps"
.endc
.end
