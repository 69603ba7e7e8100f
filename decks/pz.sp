* foldscan pz: {{ cell.name }} at {{ corner.name }}, Vin {{ vin }}, load {{ cl }}. The loaded
* cell at its metastable op (.nodeset at V_M and the loop nodes' levels there); .pz with a
* current input and the output at out finds its natural frequencies, one of them positive.
* One .pz a process, and op after it: a second .pz, or an op before it, made ngspice's pole
* search give up on these cells.
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol=1e-6 vntol=1e-9
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 {{ vin }}
Cl out 0 {{ cl }}
{{ instance }}
.nodeset{% for node, level in nodeset.items() %} v({{ node }})={{ level }}{% endfor %}

.control
pz out 0 out 0 cur pol
write pz.raw all
op
write op.raw v(out)
.endc
.end
