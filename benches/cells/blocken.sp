block enable into the clock inputs of 64 wordline drivers and a precharge row of sixteen columns
* cells: rom_ctrl rom_blocken rom_wldrv rom_precharge
.include corner.inc
.include netlists.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 3n 30p 30p 2.97n 8n)
Ven en 0 {vdd}
Vba ba 0 {vdd}
* the block is entered at 1 ns, while the clock is low; the run ends before the second rising edge, at 11 ns
Vbb bb 0 pwl(0 0 1n 0 1.03n {vdd})
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
Xb ba bb enl clk clkp bclk pcb vdd vss rom_blocken

Xw0 vss bclk wl0 vdd vss rom_wldrv
Xw1 vss bclk wl1 vdd vss rom_wldrv
Xw2 vss bclk wl2 vdd vss rom_wldrv
Xw3 vss bclk wl3 vdd vss rom_wldrv
Xw4 vss bclk wl4 vdd vss rom_wldrv
Xw5 vss bclk wl5 vdd vss rom_wldrv
Xw6 vss bclk wl6 vdd vss rom_wldrv
Xw7 vss bclk wl7 vdd vss rom_wldrv
Xw8 vss bclk wl8 vdd vss rom_wldrv
Xw9 vss bclk wl9 vdd vss rom_wldrv
Xw10 vss bclk wl10 vdd vss rom_wldrv
Xw11 vss bclk wl11 vdd vss rom_wldrv
Xw12 vss bclk wl12 vdd vss rom_wldrv
Xw13 vss bclk wl13 vdd vss rom_wldrv
Xw14 vss bclk wl14 vdd vss rom_wldrv
Xw15 vss bclk wl15 vdd vss rom_wldrv
Xw16 vss bclk wl16 vdd vss rom_wldrv
Xw17 vss bclk wl17 vdd vss rom_wldrv
Xw18 vss bclk wl18 vdd vss rom_wldrv
Xw19 vss bclk wl19 vdd vss rom_wldrv
Xw20 vss bclk wl20 vdd vss rom_wldrv
Xw21 vss bclk wl21 vdd vss rom_wldrv
Xw22 vss bclk wl22 vdd vss rom_wldrv
Xw23 vss bclk wl23 vdd vss rom_wldrv
Xw24 vss bclk wl24 vdd vss rom_wldrv
Xw25 vss bclk wl25 vdd vss rom_wldrv
Xw26 vss bclk wl26 vdd vss rom_wldrv
Xw27 vss bclk wl27 vdd vss rom_wldrv
Xw28 vss bclk wl28 vdd vss rom_wldrv
Xw29 vss bclk wl29 vdd vss rom_wldrv
Xw30 vss bclk wl30 vdd vss rom_wldrv
Xw31 vss bclk wl31 vdd vss rom_wldrv
Xw32 vss bclk wl32 vdd vss rom_wldrv
Xw33 vss bclk wl33 vdd vss rom_wldrv
Xw34 vss bclk wl34 vdd vss rom_wldrv
Xw35 vss bclk wl35 vdd vss rom_wldrv
Xw36 vss bclk wl36 vdd vss rom_wldrv
Xw37 vss bclk wl37 vdd vss rom_wldrv
Xw38 vss bclk wl38 vdd vss rom_wldrv
Xw39 vss bclk wl39 vdd vss rom_wldrv
Xw40 vss bclk wl40 vdd vss rom_wldrv
Xw41 vss bclk wl41 vdd vss rom_wldrv
Xw42 vss bclk wl42 vdd vss rom_wldrv
Xw43 vss bclk wl43 vdd vss rom_wldrv
Xw44 vss bclk wl44 vdd vss rom_wldrv
Xw45 vss bclk wl45 vdd vss rom_wldrv
Xw46 vss bclk wl46 vdd vss rom_wldrv
Xw47 vss bclk wl47 vdd vss rom_wldrv
Xw48 vss bclk wl48 vdd vss rom_wldrv
Xw49 vss bclk wl49 vdd vss rom_wldrv
Xw50 vss bclk wl50 vdd vss rom_wldrv
Xw51 vss bclk wl51 vdd vss rom_wldrv
Xw52 vss bclk wl52 vdd vss rom_wldrv
Xw53 vss bclk wl53 vdd vss rom_wldrv
Xw54 vss bclk wl54 vdd vss rom_wldrv
Xw55 vss bclk wl55 vdd vss rom_wldrv
Xw56 vss bclk wl56 vdd vss rom_wldrv
Xw57 vss bclk wl57 vdd vss rom_wldrv
Xw58 vss bclk wl58 vdd vss rom_wldrv
Xw59 vss bclk wl59 vdd vss rom_wldrv
Xw60 vss bclk wl60 vdd vss rom_wldrv
Xw61 vss bclk wl61 vdd vss rom_wldrv
Xw62 vss bclk wl62 vdd vss rom_wldrv
Xw63 vss bclk wl63 vdd vss rom_wldrv
Xp0 vdd vdd vdd vdd pcb vdd rom_precharge
Xp1 vdd vdd vdd vdd pcb vdd rom_precharge
Xp2 vdd vdd vdd vdd pcb vdd rom_precharge
Xp3 vdd vdd vdd vdd pcb vdd rom_precharge

.control
set num_threads=1
tran 5p 11n
let half = v(vdd)[0] / 2
meas tran enter trig v(bb) val=$&half rise=1 targ v(pcb) val=$&half fall=1
meas tran on trig v(clk) val=$&half rise=1 targ v(bclk) val=$&half rise=1
meas tran off trig v(clk) val=$&half rise=1 targ v(pcb) val=$&half rise=1
meas tran again trig v(clk) val=$&half fall=1 targ v(pcb) val=$&half fall=2
let enter_ps = enter * 1e12
let bclk_ps = on * 1e12
let pcb_off_ps = off * 1e12
let pcb_ps = again * 1e12
echo "enter_ps = $&enter_ps"
echo "bclk_ps = $&bclk_ps"
echo "pcb_off_ps = $&pcb_off_ps"
echo "pcb_ps = $&pcb_ps"
.endc
.end
