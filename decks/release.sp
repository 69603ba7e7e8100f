* foldscan release: {{ cell.name }} at {{ corner.name }}. Each run holds the output at v0
* (and each loop node at its own start) for the operating point, .ic without uic so every
* other node settles to it, and releases it. cl is the load, cx a capacitor that belongs
* to the cell (the known one). A run with a stop level halts once the output passes it.
.include "{{ header }}"
.include "{{ netlist }}"
.param vin=0 v0=0 cl=1f cx=0{% for node in start_nodes %} n{{ loop.index0 }}=0{% endfor %}

.options reltol={{ reltol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 {vin}
{{ instance }}
Cl out 0 {cl}
Cx out 0 {cx}
.ic v(out)={v0}{% for node in start_nodes %} v(xdut.{{ node }})={n{{ loop.index0 }}}{% endfor %}

.control
{% for run in runs %}
alterparam vin={{ run.vin }}
alterparam v0={{ run.v0 }}
alterparam cl={{ run.cl }}
alterparam cx={{ run.cx }}
{% for level in run.nodes %}
alterparam n{{ loop.index0 }}={{ level }}
{% endfor %}
reset
* a stop condition left from an earlier run would end this one at its first point
delete all
{% if run.stop is defined %}
stop when v(out) {{ ">" if run.direction == "up" else "<" }} {{ run.stop }}
{% endif %}
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
write {{ run.raw }} v(out){% for node in start_nodes %} v(xdut.{{ node }}){% endfor %}

{% endfor %}
.endc
.end
