* foldscan constraint: {{ cell.name }} at {{ corner.name }}, {{ kind }}, load {{ load if not fixture else 'a kit cell' }}.
* Each search moves one number, skew (setup, hold) or the GATE pulse width (pulse), between
* the ends of its window. It first runs at far, where the cell works by a wide margin, then
* bisects a fixed number of steps; each run is judged here and only the numbers are printed.
* A list of fixed runs writes raw files instead.
* setup: skew = GATE's falling 50 % time less D's (with a driver on D, less the driver
* input's); hold: D's less GATE's. The earlier of the two ramps starts at lead. pulse: GATE
* closes, D moves to its new level, and the pulse rises at tpulse; its falling edge is a second
* source in series, so a pulse shorter than its ramps peaks below VDD as two superposed edges
* do. A delay runs from D's 50 % point (setup) or the pulse's rising one (pulse) to the
* output's last 50 % crossing; a glitch is the output's largest excursion toward the other rail
* over the whole run.
* Every run sets its edges by altering the sources' PWL vectors, so the circuit is never reset
* and its models are read once. The vectors keep every digit, where $&name text keeps six.
{% if coarse_steps %}
* The first coarse_steps halvings are taken with coarse runs (step limit coarse_tmax), and the
* remaining steps at full accuracy from the bracket they leave, on the very midpoints a bisection
* of the whole window would take. An end of the bracket that no full run has judged is run last;
* where the limit lies outside, the bracket moves a width toward it and is bisected again, up to
* coarse_moves times. If that leaves no bracket that straddles the limit, the search starts again
* from the whole window with all its steps.
{% endif %}
* The numbers that must outlive a run live in the const plot, since every tran makes a plot.
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
{% if kind == "pulse" %}
Vgate clk mid pwl(0 {{ corner.vdd }} 1 {{ corner.vdd }})
Vfall mid 0 pwl(0 0 1 0)
{% else %}
Vgate clk 0 pwl(0 {{ corner.vdd }} 1 {{ corner.vdd }})
{% endif %}
{% if driver %}
Vdata a 0 pwl(0 0 1 0)
{{ driver }}
{% else %}
Vdata in 0 pwl(0 0 1 0)
{% endif %}
{% if fixture %}
{{ fixture }}
{% else %}
Cl out 0 {{ load }}
{% endif %}
.save v(out) v(in) v(clk)
{{ instance }}
{% macro merge(moved, fixed) %}
* two sources' edge points a rounding error apart stall the time step, so they are merged
{% for a in moved %}
{% for b in fixed %}
let gap = {{ a }} - {{ b }}
let {{ a }} = {{ a }} - gap * (abs(gap) lt 1e-15)
{% endfor %}
{% endfor %}
{% endmacro %}
{% macro larger(a, b) %}(({{ a }}) + ({{ b }}) + abs(({{ a }}) - ({{ b }}))) / 2{% endmacro %}
{% macro prepare_sources(search) %}
* the search's levels and its edges that do not move with skew
setplot const
let rg = {{ search.rg }}
let rd = {{ search.rd }}
let pdata = vector(6) * 0
let pdata[1] = {{ search.dfrom }}
let pdata[3] = {{ search.dfrom }}
let pdata[5] = {{ search.dto }}
{% if kind == "pulse" %}
let tclose = {{ lead }} + {{ fast }} / 2
let td = tclose + {{ fast }} + {{ prepare }}
let tpulse = td + {{ fast }} / 2 + {{ prepare }} + rg / 2
let pdata[2] = td - {{ fast }} / 2
let pdata[4] = td + {{ fast }} / 2
let pgate = vector(10) * 0
let pgate[1] = {{ corner.vdd }}
let pgate[2] = tclose - {{ fast }} / 2
let pgate[3] = {{ corner.vdd }}
let pgate[4] = tclose + {{ fast }} / 2
let pgate[6] = tpulse - rg / 2
let pgate[8] = tpulse + rg / 2
let pgate[9] = {{ corner.vdd }}
alter @vgate[pwl] = pgate
alter @vdata[pwl] = pdata
let pfall = vector(6) * 0
let pfall[5] = -{{ corner.vdd }}
{% else %}
let pgate = vector(6) * 0
let pgate[1] = {{ corner.vdd }}
let pgate[3] = {{ corner.vdd }}
{% endif %}
{% endmacro %}
{% macro place(search, step) %}
* set the run's edges, then its reference time and stop
setplot const
destroy all
{% if kind == "setup" %}
let td = {{ lead }} + {{ larger("rd / 2", "rg / 2 - skew") }}
let tg = td + skew
let tref = td
let stop = td + {{ larger("rd / 2", "skew + rg / 2") }} + {{ settle }}
{% elif kind == "hold" %}
let tg = {{ lead }} + {{ larger("rg / 2", "rd / 2 - skew") }}
let td = tg + skew
let tref = tg
let stop = tg + {{ larger("rg / 2", "skew + rd / 2") }} + {{ settle }}
{% else %}
let tref = tpulse
let stop = tref + skew + rg / 2 + {{ settle }}
{% endif %}
{% if kind == "pulse" %}
let pfall[2] = tpulse + skew - rg / 2
let pfall[4] = tpulse + skew + rg / 2
{{ merge(("pfall[2]", "pfall[4]"), ("pgate[6]", "pgate[8]")) }}
alter @vfall[pwl] = pfall
{% else %}
let pgate[2] = tg - rg / 2
let pgate[4] = tg + rg / 2
let pdata[2] = td - rd / 2
let pdata[4] = td + rd / 2
{{ merge(("pgate[2]", "pgate[4]"), ("pdata[2]", "pdata[4]")) }}
alter @vgate[pwl] = pgate
alter @vdata[pwl] = pdata
{% endif %}
* the stop lies on the output grid: a run whose stop fell between two of its points once
* ended on "Timestep too small" at its last point
let stop = {{ step }} * ceil(stop / {{ step }})
tran {{ step }} $&stop 0 {{ step }}
{% endmacro %}
{% macro judge(search) %}
* judge the run into const: metric (delay or glitch), ok where the cell works by the definition
* compare with lt, gt, le and ge: outside an if, < and > redirect the command's output
let n = length(time)
let last = v(out)[n - 1]
{% if kind == "hold" %}
{% if search.out_rises %}
let glitch = vecmax(v(out)) / {{ corner.vdd }}
let kept = last lt {{ settled * corner.vdd }}
{% else %}
let glitch = ({{ corner.vdd }} - vecmin(v(out))) / {{ corner.vdd }}
let kept = last gt {{ (1 - settled) * corner.vdd }}
{% endif %}
let const.metric = glitch
let const.ok = kept * (glitch le (base + {{ glitch }}))
{% else %}
let index = vector(n)
{% if driver %}
* behind a driver the delay runs from D's own 50 % crossing
{% if search.d_rises %}
let dside = v(in) lt {{ corner.vdd / 2 }}
{% else %}
let dside = v(in) gt {{ corner.vdd / 2 }}
{% endif %}
let j = vecmax(index * dside)
let j = j - (j ge (n - 1))
let dvin = v(in)[j + 1] - v(in)[j]
let dvin = dvin + (dvin eq 0)
let tref = time[j] + ({{ corner.vdd / 2 }} - v(in)[j]) * (time[j + 1] - time[j]) / dvin
{% endif %}
{% if search.out_rises %}
let side = v(out) lt {{ corner.vdd / 2 }}
let taken = last gt {{ (1 - settled) * corner.vdd }}
{% else %}
let side = v(out) gt {{ corner.vdd / 2 }}
let taken = last lt {{ settled * corner.vdd }}
{% endif %}
* find the last sample on the old side; the crossing follows it
let k = vecmax(index * side)
let k = k - (k ge (n - 1))
let dv = v(out)[k + 1] - v(out)[k]
let dv = dv + (dv eq 0)
* give a run that does not take the new level a delay of 1 s
let delay = time[k] + ({{ corner.vdd / 2 }} - v(out)[k]) * (time[k + 1] - time[k]) / dv - tref
let delay = taken * delay + (1 - taken)
let const.metric = delay
let const.ok = taken * (delay le (base * {{ 1 + pushout }}))
{% endif %}
setplot const
{% endmacro %}
{% macro halve(search, step) %}
let skew = (lo + hi) / 2
{{ place(search, step) }}
{{ judge(search) }}
if ok
let hi = skew
else
let lo = skew
end
{% endmacro %}
{% macro halve_judged(search) %}
* as halve, keeping the verdict at each end of the bracket
let skew = (lo + hi) / 2
{{ place(search, tmax) }}
{{ judge(search) }}
if ok
let hi = skew
let hijudged = 1
let {{ search.name }}_okhi = ok
let {{ search.name }}_endhi = metric
else
let lo = skew
let lojudged = 1
let {{ search.name }}_oklo = ok
let {{ search.name }}_endlo = metric
end
{% endmacro %}
.control
set numdgt=12
setplot const
let metric = 0
let ok = 0
{% for search in searches %}
{{ prepare_sources(search) }}
setplot const
{% if search.far_from %}
* search {{ search.name }} takes the far runs of {{ search.far_from }}, which are the same up to the end of its delay
let {{ search.name }}_far = {{ search.far_from }}_far
let {{ search.name }}_farok = {{ search.far_from }}_farok
let {{ search.name }}_coarsebase = {{ search.far_from }}_coarsebase
{% else %}
* run search {{ search.name }} at far for the base; base 1 (s, or all of VDD) judges it on its level only
let base = 1
let skew = {{ search.far }}
{{ place(search, tmax) }}
{{ judge(search) }}
let {{ search.name }}_far = metric
let {{ search.name }}_farok = ok
let {{ search.name }}_coarsebase = 1
{% if coarse_steps %}
* and at far with the coarse runs' step limit, for their own base
let base = 1
{{ place(search, coarse_tmax) }}
{{ judge(search) }}
let {{ search.name }}_coarsebase = metric
{% endif %}
{% endif %}
let narrowed = 0
{% if coarse_steps %}

* coarse runs: the first halvings of the whole window
let base = {{ search.name }}_coarsebase
let lo = {{ search.window[0] }}
let hi = {{ search.window[1] }}
repeat {{ coarse_steps }}
{{ halve(search, coarse_tmax) }}
end

let width = hi - lo
let {{ search.name }}_coarselo = lo
let {{ search.name }}_coarsehi = hi
print {{ search.name }}_coarselo {{ search.name }}_coarsehi

* bisect the coarse bracket at full accuracy, then run each end that no run of it judged. A
* bracket that misses the limit moves a width toward it and is bisected again, at most
* coarse_moves times and never past the window's ends.
let base = {{ search.name }}_far
let {{ search.name }}_oklo = -1
let {{ search.name }}_endlo = 0
let {{ search.name }}_okhi = -1
let {{ search.name }}_endhi = 0
let lojudged = 0
let hijudged = 0
let moves = 0
let rounds = 1
while rounds
let left = {{ steps - coarse_steps }}
while left gt 0
setplot const
{{ halve_judged(search) }}
let left = left - 1
end
if lojudged eq 0
let skew = lo
{{ place(search, tmax) }}
{{ judge(search) }}
let {{ search.name }}_oklo = ok
let {{ search.name }}_endlo = metric
let lojudged = 1
end
if hijudged eq 0
let skew = hi
{{ place(search, tmax) }}
{{ judge(search) }}
let {{ search.name }}_okhi = ok
let {{ search.name }}_endhi = metric
let hijudged = 1
end
let rounds = 0
if {{ search.name }}_oklo
if (moves lt {{ coarse_moves }}) * (lo - width ge {{ search.window[0] }})
let moves = moves + 1
let hi = lo
let {{ search.name }}_okhi = {{ search.name }}_oklo
let {{ search.name }}_endhi = {{ search.name }}_endlo
let lo = lo - width
let lojudged = 0
let rounds = 1
end
else
if {{ search.name }}_okhi eq 0
if (moves lt {{ coarse_moves }}) * (hi + width le {{ search.window[1] }})
let moves = moves + 1
let lo = hi
let {{ search.name }}_oklo = {{ search.name }}_okhi
let {{ search.name }}_endlo = {{ search.name }}_endhi
let hi = hi + width
let hijudged = 0
let rounds = 1
end
end
end
end
let narrowed = ({{ search.name }}_oklo eq 0) * ({{ search.name }}_okhi eq 1)
let {{ search.name }}_moves = moves
print {{ search.name }}_moves
{% endif %}

* where no coarse bracket served: both ends of the window, then all the steps
let base = {{ search.name }}_far
if narrowed eq 0
let skew = {{ search.window[0] }}
{{ place(search, tmax) }}
{{ judge(search) }}
let {{ search.name }}_oklo = ok
let {{ search.name }}_endlo = metric
let skew = {{ search.window[1] }}
{{ place(search, tmax) }}
{{ judge(search) }}
let {{ search.name }}_okhi = ok
let {{ search.name }}_endhi = metric
let lo = {{ search.window[0] }}
let hi = {{ search.window[1] }}

* bisect: lo fails, hi works
let left = {{ steps }}
while left gt 0
setplot const
{{ halve(search, tmax) }}
let left = left - 1
end
end
let {{ search.name }}_lo = lo
let {{ search.name }}_hi = hi
let {{ search.name }}_narrowed = narrowed
print {% for key in keys %}{{ search.name }}_{{ key }}{{ " " if not loop.last }}{% endfor %}

{% endfor %}
{% for run in runs %}
{{ prepare_sources(run) }}
* write fixed run {{ run.raw }}
setplot const
let skew = {{ run.value }}
{{ place(run, tmax) }}
write {{ run.raw }} v(out) v(in) v(clk)
{% endfor %}
.endc
.end
