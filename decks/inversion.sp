* foldscan inversion: {{ cell.name }} at {{ corner.name }}. Vsense carries I_out, the
* current the cell drives toward its load; Fl draws p I_out back out of the node, so
* the load sees (1 - p) I_out and, for p > 1, the metastable point becomes the stable
* one (Efficient Metastability Characterization for Schmitt-Triggers, section III-E).
.include "{{ header }}"
.include "{{ netlist }}"
.param vin=0 v0=0 p=1 cl=1f
.options reltol={{ reltol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 {vin}
{{ instance }}
Vsense y out 0
Fl out 0 Vsense {p}
Cl out 0 {cl}
.ic v(out)={v0}
.control
{% for run in runs %}
alterparam vin={{ run.vin }}
alterparam v0={{ run.v0 }}
alterparam p={{ run.p }}
alterparam cl={{ run.cl }}
reset
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
write {{ run.raw }} v(out)
{% endfor %}
.endc
.end
