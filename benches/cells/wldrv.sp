wordline driver into a row of 64 bit cells
* cells: rom_wldrv rom_bittile
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vx x 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.2n 30p 30p 2n 4n)
Xdrv x clk wl vdd vss rom_wldrv

* sixteen tiles side by side: WL0 of each is the row, the bitlines sit precharged
Xt0 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt1 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt2 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt3 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt4 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt5 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt6 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt7 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt8 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt9 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt10 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt11 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt12 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt13 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt14 vdd vdd vdd vdd wl vss vss vss vss rom_bittile
Xt15 vdd vdd vdd vdd wl vss vss vss vss rom_bittile

.control
set num_threads=1
tran 2p 4.4n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran rise trig v(clk) val=$&half rise=1 targ v(wl) val=$&half rise=1
meas tran fall trig v(clk) val=$&half fall=1 targ v(wl) val=$&half fall=1
meas tran stage_rise trig v(xdrv.wlb) val=$&half fall=1 targ v(wl) val=$&half rise=1
meas tran stage_fall trig v(xdrv.wlb) val=$&half rise=1 targ v(wl) val=$&half fall=1
meas tran slew_rise trig v(wl) val=$&low rise=1 targ v(wl) val=$&high rise=1
meas tran slew_fall trig v(wl) val=$&high fall=1 targ v(wl) val=$&low fall=1
let delay_rise_ps = rise * 1e12
let delay_fall_ps = fall * 1e12
let stage_rise_ps = stage_rise * 1e12
let stage_fall_ps = stage_fall * 1e12
let slew_rise_ps = slew_rise * 1e12
let slew_fall_ps = slew_fall * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "stage_rise_ps = $&stage_rise_ps"
echo "stage_fall_ps = $&stage_fall_ps"
echo "slew_rise_ps = $&slew_rise_ps"
echo "slew_fall_ps = $&slew_fall_ps"
.endc
.end
