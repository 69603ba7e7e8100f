* foldscan power: {{ cell.name }} at {{ corner.name }}, {{ title }}.
{% if states %}
* One copy of the cell a leakage state, each with its own supplies and inputs at their levels
* and started from the node voltages a transient left there. op runs at the default gmin and
* again at 1e-15.
{% else %}
* One transient a run: the driven pins' edges and the load are set by alter before each run,
* and each run writes its own raw file with the supply and input currents.
{% endif %}
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol={{ reltol }}
{% if states %}
{% for state in states %}
{% set k = loop.index0 %}
.subckt state{{ k }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
{% for source, volts in state.levels.items() %}
V{{ source }} {{ source }} 0 {{ volts }}
{% endfor %}
{{ instance }}
.ends
x{{ k }} state{{ k }}
{% for node, volts in state.nodesets.items() %}
.nodeset v(x{{ k }}.{{ node }})={{ volts }}
{% endfor %}
{% endfor %}
.control
op
write {{ raws[0] }}{% for vector in vectors %} {{ vector }}{% endfor %}

option gmin=1e-15
op
write {{ raws[1] }}{% for vector in vectors %} {{ vector }}{% endfor %}

.endc
{% else %}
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
alter Cl = {{ point.load }}
tran {{ point.tstep }} {{ point.tstop }} 0 {{ point.tmax }}
write {{ point.raw }}{% if not point.every %}{% for vector in vectors %} {{ vector }}{% endfor %}{% endif %}

{% endfor %}
.endc
{% endif %}
.end
