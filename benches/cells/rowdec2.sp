row decoder of two inputs into its wordline driver
* cells: rom_rowdec2 rom_wldrv
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vb b 0 pulse(0 {vdd} 0.2n 30p 30p 2n 4n)
Xdec vdd b x vdd vss rom_rowdec2
Xdrv x vss wl vdd vss rom_wldrv

.control
set num_threads=1
tran 2p 4.4n
let half = v(vdd)[0] / 2
meas tran up trig v(b) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran down trig v(b) val=$&half fall=1 targ v(x) val=$&half fall=1
let delay_rise_ps = up * 1e12
let delay_fall_ps = down * 1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
