enable changes while the clock is high, one block and one output bit

Vdd vdd 0 {vdd}
Vss vss 0 0
* rising edges at 1, 7, 13 and 19 ns, falling edges three nanoseconds later
Vclk clk 0 pulse(0 {vdd} 1n 30p 30p 2.97n 6n)
* EN high at the first two rising edges, low during the high phase of the second cycle,
* low at the third rising edge and high again during its high phase
Ven en 0 pwl(0 {vdd} 8n {vdd} 8.03n 0 14n 0 14.03n {vdd})
* the addressed cell discharges the bitline in cycles 2 and 3
Vrd rd 0 pwl(0 0 7.2n 0 7.23n {vdd} 9.5n {vdd} 9.53n 0 13.2n 0 13.23n {vdd} 15.5n {vdd} 15.53n 0)
Xc clk en clkb clkp enl men pcs vdd vss rom_ctrl
Xb vdd vdd enl clk clkp bclk pcb vdd vss rom_blocken
Xs sn pcs men clkb q vdd vss rom_sense
Xd sn rd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Csn sn 0 20f
Cq q 0 10f

.control
set num_threads=1
tran 5p 24n
let half = v(vdd)[0] / 2
meas tran q1 find v(q) at=6n
meas tran bclk2 find v(bclk) at=9.5n
meas tran q2 find v(q) at=12n
meas tran clkb2 min v(clkb) from=10.5n to=12.8n
meas tran bclk3 max v(bclk) from=13n to=16n
meas tran q3 find v(q) at=18n
meas tran q4 find v(q) at=24n
let errors = 0
* cycle 1 reads a 1
if q1 < half
  let errors = errors + 1
end
* cycle 2: EN falls while CLK is high; the wordline clock stays up and the 0 is read
if bclk2 < half
  let errors = errors + 1
end
if q2 > half
  let errors = errors + 1
end
* the slave latch stays open for the whole low phase after it
if clkb2 < half
  let errors = errors + 1
end
* cycle 3: EN was low at the rising edge; no wordline clock, and Q holds the 0
if bclk3 > half
  let errors = errors + 1
end
if q3 > half
  let errors = errors + 1
end
* cycle 4 reads a 1 again
if q4 < half
  let errors = errors + 1
end
echo "errors = $&errors"
echo "checks = 7"
.endc
.end
