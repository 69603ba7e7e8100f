* foldscan hyst: {{ cell.name }} at {{ corner.name }}; DC sweeps of the input up and down
* give the two stable branches and the fold points V_L, V_H.
.include "{{ header }}"
.include "{{ netlist }}"
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 0
{{ instance }}
.control
dc Vin 0 {{ corner.vdd }} {{ step }}
write hyst_up.raw v(in) v(out)
dc Vin {{ corner.vdd }} 0 -{{ step }}
write hyst_down.raw v(in) v(out)
.endc
.end
