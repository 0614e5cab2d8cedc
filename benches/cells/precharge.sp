precharge of four bitlines of 64 bit cells each, from 0 V
* cells: rom_precharge rom_bittile
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpcb pcb 0 pulse({vdd} 0 0.2n 30p 30p 10n 20n)
Xpre bl0 bl1 bl2 bl3 pcb vdd rom_precharge

* sixteen tiles stacked under the row, every wordline low
Xt0 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt1 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt2 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt3 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt4 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt5 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt6 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt7 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt8 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt9 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt10 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt11 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt12 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt13 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt14 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
Xt15 bl0 bl1 bl2 bl3 vss vss vss vss vss rom_bittile
* held at 0 V through the operating point, released at time 0
.ic v(bl0)=0 v(bl1)=0 v(bl2)=0 v(bl3)=0

.control
set num_threads=1
tran 2p 3n
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.9
meas tran t0 trig v(pcb) val=$&half fall=1 targ v(bl0) val=$&high rise=1
meas tran t1 trig v(pcb) val=$&half fall=1 targ v(bl1) val=$&high rise=1
meas tran t2 trig v(pcb) val=$&half fall=1 targ v(bl2) val=$&high rise=1
meas tran t3 trig v(pcb) val=$&half fall=1 targ v(bl3) val=$&high rise=1
let charge_ps = max(max(t0, t1), max(t2, t3)) * 1e12
let fastest_ps = min(min(t0, t1), min(t2, t3)) * 1e12
echo "charge_ps = $&charge_ps"
echo "fastest_ps = $&fastest_ps"
.endc
.end
