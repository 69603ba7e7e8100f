* foldscan saddle: {{ cell.name }} at {{ corner.name }}, load {{ load }}. The cell held closed,
* its storage node {{ node }} started at V_M + dx and at V_M - dx by .ic, every other node at
* its operating point with that node held. The two runs part along the loop's unstable mode,
* and half their difference grows as dx exp(t / tau), whatever offset they share.
.include "{{ header }}"
.include "{{ netlist }}"
.param dx=0
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vdata in 0 0
Cl out 0 {{ load }}
{{ instance }}
.ic v({{ node }})={ {{ vm }} + dx }
.control
set numdgt=17
{% for name, dx in runs %}
alterparam dx = {{ dx }}
reset
tran {{ tmax }} {{ tstop }} 0 {{ tmax }}
write {{ name }} v({{ node }})
{% endfor %}
.endc
.end
