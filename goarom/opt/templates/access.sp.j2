access of {{ cell }}: word {{ word }} read on entering block {{ block }} with its bitlines at 0 V
* rendered by goarom.opt from access.sp.j2
* the block starts disabled with its bitlines at 0 V, as leakage leaves them at the corners where the
* nfets dominate, and every Q starts at the inverse of the word, so every bit must change
.include corner.inc
.include netlists.inc
.options klu

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{{ clock }}
{{ enable }}
{% for source in sources %}{{ source }}
{% endfor %}
Xdut clk en {{ ports }} vdd vss {{ cell }}
{% for node, level in start %}.ic v({{ node }})={{ level }}
{% endfor %}
.control
set num_threads=1
tran {{ step }}n {{ stop }}n
wrdata access.txt {{ probes }}
.endc
.end
