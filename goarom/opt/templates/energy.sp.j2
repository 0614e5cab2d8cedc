read energy of {{ cell }}, {{ reads }} reads of the fixed pattern at {{ frequency }}
* rendered by goarom.opt from energy.sp.j2
* reads: {{ order }}
.include corner.inc
.include netlists.inc
.options klu

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vclk clk 0 pulse(0 {{ vdd }} {{ period / 2 }}n {{ edge }}n {{ edge }}n {{ period / 2 - edge }}n {{ period }}n)
Ven en 0 {{ vdd }}
{% for source in sources %}{{ source }}
{% endfor %}
Xdut clk en {{ ports }} vdd vss {{ cell }}

.control
set num_threads=1
* the step cap only bounds the idle halves of each period; the edges set their own steps
tran {{ step }}n {{ stop }}n 0 {{ cap }}n
meas tran charge integ i(vdd) from={{ start }}n to={{ stop }}n
let pj_per_read = -charge * {{ vdd }} / {{ reads }} * 1e12
print pj_per_read
.endc
.end
