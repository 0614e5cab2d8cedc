control cell into lumped clock loads, entered from standby and then clocked
* cells: rom_ctrl
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
* rising edges at 3, 15 and 27 ns; EN is low at the first and rises in the low phase after it
Vclk clk 0 pulse(0 {vdd} 3n 30p 30p 5.97n 12n)
Ven en 0 pwl(0 0 9.5n 0 9.53n {vdd})
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
* loads as in rom256x8, about: CLKB the slave latches of eight sense cells, CLKP four block enables and the
* channel, MEN the master latches, PCS the sense-node and block-multiplexer precharge
Cclkb clkb 0 60f
Cclkp clkp 0 60f
Cmen men 0 60f
Cpcs pcs 0 70f

.control
set num_threads=1
tran 5p 26n
let half = v(vdd)[0] / 2
meas tran wake trig v(en) val=$&half rise=1 targ v(clkb) val=$&half td=9n rise=1
meas tran down trig v(clk) val=$&half rise=2 targ v(clkb) val=$&half td=14n fall=1
meas tran up trig v(clk) val=$&half fall=2 targ v(clkb) val=$&half td=20n rise=1
* the precharge clock rises only after MEN has fallen, so clkp_after_men_ps must come out positive
meas tran pdown trig v(clk) val=$&half rise=2 targ v(clkp) val=$&half td=14n fall=1
meas tran pup trig v(clk) val=$&half fall=2 targ v(clkp) val=$&half td=20n rise=1
meas tran pmen trig v(men) val=$&half td=20n fall=1 targ v(clkp) val=$&half td=20n rise=1
meas tran pcs trig v(clk) val=$&half fall=2 targ v(pcs) val=$&half td=20n fall=1
let wake_ps = wake * 1e12
let clkb_fall_ps = down * 1e12
let clkb_rise_ps = up * 1e12
let clkp_fall_ps = pdown * 1e12
let clkp_rise_ps = pup * 1e12
let clkp_after_men_ps = pmen * 1e12
let pcs_fall_ps = pcs * 1e12
echo "wake_ps = $&wake_ps"
echo "clkb_fall_ps = $&clkb_fall_ps"
echo "clkb_rise_ps = $&clkb_rise_ps"
echo "clkp_fall_ps = $&clkp_fall_ps"
echo "clkp_rise_ps = $&clkp_rise_ps"
echo "clkp_after_men_ps = $&clkp_after_men_ps"
echo "pcs_fall_ps = $&pcs_fall_ps"
.endc
.end
