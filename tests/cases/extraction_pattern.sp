four reads of rom16x16 for the extraction comparison tests
* the first four reads of the pattern deck, as pattern.deck_text writes them
* geometry: rom/rom16x16.toml
* period: 10n
* order: 0 6 1 3

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Ven en 0 {vdd}
Va0 a0 0 pwl(0 0 20.5n 0 20.55n {vdd})
Va1 a1 0 pwl(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0 30.5n 0 30.55n {vdd})
Va2 a2 0 pwl(0 0 10.5n 0 10.55n {vdd} 20.5n {vdd} 20.55n 0)
Va3 a3 0 pwl(0 0)
Va4 a4 0 pwl(0 0)
Xdut clk en a0 a1 a2 a3 a4 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss rom16x16
.options klu

.control
set num_threads=1
tran 1000p 50.5n
wrdata pattern.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
