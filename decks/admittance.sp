* foldscan admittance: {{ cell.name }} at {{ corner.name }}. Vout holds the output at V_M
* and carries ac 1, so i(Vout) is the cell's output admittance H(jw) and each loop node's
* voltage its transfer from the output. A short DC sweep of Vout about V_M gives the
* slope that H(0) is checked against; a bench runs that sweep alone (ac false).
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol=1e-6 vntol=1e-9
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 0
Vout out 0 dc 0 ac 1
{{ instance }}
.control
{% for point in points %}
alter Vin dc={{ point.text.vin }}
alter Vout dc={{ point.text.vm }}
{% if ac %}
op
write {{ point.raw }}_op.raw v(out) i(vout){% for probe in probes %} {{ probe }}{% endfor %}

ac dec {{ per_decade }} 1 1e12
write {{ point.raw }}_ac.raw i(vout){% for probe in probes %} {{ probe }}{% endfor %}

{% endif %}
dc Vout {{ point.text.lo }} {{ point.text.hi }} {{ point.text.step }}
write {{ point.raw }}_dc.raw v(out) i(vout)
{% endfor %}
.endc
.end
