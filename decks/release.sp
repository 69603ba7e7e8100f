* foldscan release: {{ cell.name }} at {{ corner.name }}; each run holds the output at v0
* for the operating point (.ic, no uic: every other node settles to it) and releases it.
* cl is the load; cx a capacitor that belongs to the cell (the known one of cint_known).
.include "{{ header }}"
.include "{{ netlist }}"
.param vin=0 v0=0 cl=1f cx=0
.options reltol={{ reltol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 {vin}
{{ instance }}
Cl out 0 {cl}
Cx out 0 {cx}
.ic v(out)={v0}
.control
{% for run in runs %}
alterparam vin={{ run.vin }}
alterparam v0={{ run.v0 }}
alterparam cl={{ run.cl }}
alterparam cx={{ run.cx }}
reset
tran {{ run.tstep }} {{ run.tstop }} 0 {{ run.tmax }}
write {{ run.raw }} v(out)
{% endfor %}
.endc
.end
