* foldscan nldm: {{ cell.name }} at {{ corner.name }}, {{ arc.related }} to {{ arc.pin }} ({{ arc.timing_type }}).
* One transient a grid point: the driven pins' edges and the load are set by alter before each
* run, and each run writes its own raw file.
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol={{ reltol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
{% for source in sources %}
V{{ source }} {{ source }} 0 pwl(0 0 1 0)
{% endfor %}
Cl out 0 1e-15
{{ instance }}
.control
{% for point in points %}
{% for source, pairs in point.pwl.items() %}
alter @V{{ source }}[pwl] = [ {{ pairs }} ]
{% endfor %}
alter Cl = {{ point.cap }}
tran {{ point.tstep }} {{ point.tstop }} 0 {{ point.tmax }}
write {{ point.raw }} v(out){% for source in sources %} v({{ source }}){% endfor %}

{% endfor %}
.endc
.end
