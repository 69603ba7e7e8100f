* foldscan transfer: {{ cell.name }} at {{ corner.name }}. With the clock open the switch node
* follows D, so a DC sweep of D gives the output inverter's own transfer from that node.
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol=1e-6 vntol=1e-9
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vclock clk 0 {{ clock_open }}
Vdata in 0 0
{{ instance }}
.control
dc Vdata 0 {{ corner.vdd }} {{ step }}
write transfer.raw v(in) v(out) v(xdut.{{ node }})
.endc
.end
