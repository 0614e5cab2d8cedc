sense inverter threshold and output register clock-to-Q
* cells: rom_ctrl rom_sense
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0

* threshold: the master stays open and PCS high keeps the sense-node pfet off while SN is swept
Vment ment 0 {vdd}
Vsnt snt 0 0
Xt snt vdd ment vss qt vdd vss rom_sense

* clock-to-Q: cycles 1 and 3 discharge the sense node, cycles 2 and 4 leave it precharged
Vclk clk 0 pulse(0 {vdd} 1n 30p 30p 2.97n 6n)
Ven en 0 {vdd}
Vrd rd 0 pulse(0 {vdd} 1.2n 30p 30p 2.4n 12n)
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
Xs sn pcs men clkb q vdd vss rom_sense
Xd sn rd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Csn sn 0 20f
Cq q 0 10f

.control
set num_threads=1
tran 5p 24n
let half = v(vdd)[0] / 2
meas tran rise trig v(clk) val=$&half td=9n fall=1 targ v(q) val=$&half td=9n rise=1
meas tran fall trig v(clk) val=$&half td=15n fall=1 targ v(q) val=$&half td=15n fall=1
let clk_q_rise_ps = rise * 1e12
let clk_q_fall_ps = fall * 1e12
let clk_q_ps = max(clk_q_rise_ps, clk_q_fall_ps)
echo "clk_q_rise_ps = $&clk_q_rise_ps"
echo "clk_q_fall_ps = $&clk_q_fall_ps"
echo "clk_q_ps = $&clk_q_ps"
* the sweep makes a new plot, so the transient figures are printed first
dc Vsnt 0 1.3 0.001
meas dc trip when v(xt.so)=v(snt)
let vtrip_mv = trip * 1000
echo "vtrip_mv = $&vtrip_mv"
.endc
.end
