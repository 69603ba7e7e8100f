* foldscan loopgain: {{ cell.name }} at {{ corner.name }}. The loop is broken at the
* feedback net: its gates hang on port FB of {{ cell.name }}_broken, driven by Vfb at the
* metastable bias, and the slope of the broken net's own voltage (still driven) against
* V(fb) is the loop gain A^2, a DC slope, so no choke or AC frequency enters.
{% if loop_node %}
* Second simulation: xfwd has its loop node forced, so the broken net's slope against it
* is the forward stage's own; with dV(loop)/dV(fb) of xdut their product is A^2 again.
{% endif %}
.include "{{ header }}"
.include "{{ broken }}"
.options reltol=1e-6 vntol=1e-9
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 0
Vfb fb 0 0
{{ instance }}
{% if loop_node %}
{{ forward }}
Vloop xfwd.{{ loop_node }} 0 0
{% endif %}
.control
{% for point in points %}
alter Vin dc={{ point.vin }}
dc Vfb {{ point.fb[0] }} {{ point.fb[1] }} {{ point.fb[2] }}
write {{ point.raw }}_fb.raw v(fb) {{ far }}{% if loop_node %} v(xdut.{{ loop_node }}){% endif %}

{% if loop_node %}
let lo = v(xdut.{{ loop_node }})[{{ point.middle }}] - {{ point.loop_delta }}
let hi = v(xdut.{{ loop_node }})[{{ point.middle }}] + {{ point.loop_delta }}
dc Vloop $&lo $&hi {{ point.loop_step }}
write {{ point.raw }}_loop.raw v(xfwd.{{ loop_node }}) {{ far2 }}
{% endif %}
{% endfor %}
.endc
.end
