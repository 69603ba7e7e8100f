* foldscan newton: {{ cell.name }} at {{ corner.name }}. ngspice's own Newton-Raphson op,
* seeded by .nodeset, finds the metastable root where the seed lies near it (Efficient
* Metastability Characterization for Schmitt-Triggers, section III-F). Continuation along
* Vin: a point with no seed given takes the straight line through the last two solutions
* (the last one alone after the first). Seeds pass through control variables, which keep
* six digits; the solutions are read from the raw files at full precision.
.include "{{ header }}"
.include "{{ netlist }}"
.param vin=0 seed=0
.options reltol={{ reltol }} vntol={{ vntol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 {vin}
{{ instance }}
.nodeset v(out)={seed}
.control
{% for point in points %}
{% if point.seed is not none %}
let next = {{ point.seed }}
{% elif loop.index0 == 1 %}
let next = $last
{% else %}
let next = $last + ($last - $before) * {{ point.ratio }}
{% endif %}
set seed = "$&next"
alterparam vin={{ point.vin }}
alterparam seed=$seed
reset
op
let seed = $seed
write {{ point.raw }} v(out) v(in) seed
{% if loop.index0 > 0 %}
set before = "$last"
{% endif %}
let found = v(out)
set last = "$&found"
{% endfor %}
.endc
.end
