standby current of {{ cell }} with EN low, clock low and clock high
* rendered by goarom.opt from standby.sp.j2
.include corner.inc
.include netlists.inc
.options klu

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vclk clk 0 pwl(0 0 1n 0 1.05n {{ vdd }})
Ven en 0 0
{% for bit in address %}Va{{ loop.index0 }} a{{ loop.index0 }} 0 0
{% endfor %}
Xdut clk en {{ ports }} vdd vss {{ cell }}
* the closed latches have two stable states, so each is steered into one
{% for node, level in nodesets %}.nodeset v({{ node }})={{ level }}
{% endfor %}
.control
set num_threads=1
op
let low_ua = -i(vdd) * 1e6
print low_ua
* the clock rises in a transient from that state, because an operating point with it high can settle the
* closed enable latch mid-rail
tran 50p 6n
meas tran high avg i(vdd) from=5n to=6n
let high_ua = -high * 1e6
print high_ua
.endc
.end
