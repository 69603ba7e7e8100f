* foldscan constraint: {{ cell.name }} at {{ corner.name }}, {{ kind }}, load {{ load }}.
* Each search moves one number, skew (setup, hold) or the GATE pulse width (pulse), between
* the ends of its window. It first runs at far, where the cell works by a wide margin, then at
* both ends of the window, then bisects a fixed number of steps; each run is judged here and
* only the numbers are printed. A list of fixed runs writes raw files instead.
* setup: skew = GATE's falling 50 % time less D's; hold: D's less GATE's. The earlier of the two
* ramps starts at lead. pulse: GATE closes, D moves to its new level, and the pulse rises at
* tpulse; its falling edge is a second source in series, so a pulse shorter than its ramps
* peaks below VDD as two superposed edges do. A delay runs from D's 50 % point (setup) or the
* pulse's rising one (pulse) to the output's last 50 % crossing; a glitch is the output's largest
* excursion toward the other rail over the whole run.
* The numbers that must outlive a run live in the const plot, since every tran makes a plot.
.include "{{ header }}"
.include "{{ netlist }}"
.param skew=0 rg=1e-11 rd=1e-11 dfrom=0 dto=0 lead={{ lead }} fast={{ fast }} prepare={{ prepare }}
{% if kind == "setup" %}
.param td={lead + max(rd / 2, rg / 2 - skew)}
.param tg={td + skew}
{% elif kind == "hold" %}
.param tg={lead + max(rg / 2, rd / 2 - skew)}
.param td={tg + skew}
{% else %}
.param tclose={lead + fast / 2}
.param td={tclose + fast + prepare}
.param tpulse={td + fast / 2 + prepare + rg / 2}
{% endif %}
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
{% if kind == "pulse" %}
Vgate clk mid pwl(0 {{ corner.vdd }} {tclose - fast / 2} {{ corner.vdd }} {tclose + fast / 2} 0 {tpulse - rg / 2} 0 {tpulse + rg / 2} {{ corner.vdd }})
Vfall mid 0 pwl(0 0 {tpulse + skew - rg / 2} 0 {tpulse + skew + rg / 2} -{{ corner.vdd }})
Vdata in 0 pwl(0 {dfrom} {td - fast / 2} {dfrom} {td + fast / 2} {dto})
{% else %}
Vgate clk 0 pwl(0 {{ corner.vdd }} {tg - rg / 2} {{ corner.vdd }} {tg + rg / 2} 0)
Vdata in 0 pwl(0 {dfrom} {td - rd / 2} {dfrom} {td + rd / 2} {dto})
{% endif %}
Cl out 0 {{ load }}
.save v(out) v(in) v(clk)
{{ instance }}
{% macro larger(a, b) %}(({{ a }}) + ({{ b }}) + abs(({{ a }}) - ({{ b }}))) / 2{% endmacro %}
{% macro place(search) %}
* set the search's edges and levels, then the run's reference time and stop
setplot const
alterparam skew = $&skew
alterparam rg = {{ search.rg }}
alterparam rd = {{ search.rd }}
alterparam dfrom = {{ search.dfrom }}
alterparam dto = {{ search.dto }}
reset
destroy all
{% if kind == "setup" %}
let tdata = {{ lead }} + {{ larger(search.rd / 2, search.rg / 2 ~ " - skew") }}
let tref = tdata
let stop = tdata + {{ larger(search.rd / 2, "skew + " ~ search.rg / 2) }} + {{ settle }}
{% elif kind == "hold" %}
let tgate = {{ lead }} + {{ larger(search.rg / 2, search.rd / 2 ~ " - skew") }}
let tref = tgate
let stop = tgate + {{ larger(search.rg / 2, "skew + " ~ search.rd / 2) }} + {{ settle }}
{% else %}
* repeat tpulse of the .param lines
let tref = {{ lead + 2 * fast + 2 * prepare + search.rg / 2 }}
let stop = tref + skew + {{ search.rg / 2 + settle }}
{% endif %}
tran {{ tmax }} $&stop 0 {{ tmax }}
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
.control
set numdgt=12
setplot const
let metric = 0
let ok = 0
{% for search in searches %}
* run search {{ search.name }} at far for the base; base 1 (s, or all of VDD) judges it on its level only
setplot const
let base = 1
let skew = {{ search.far }}
{{ place(search) }}
{{ judge(search) }}
let {{ search.name }}_far = metric
let {{ search.name }}_farok = ok
let base = metric

* run both ends of the window
let skew = {{ search.window[0] }}
{{ place(search) }}
{{ judge(search) }}
let {{ search.name }}_oklo = ok
let {{ search.name }}_endlo = metric
let skew = {{ search.window[1] }}
{{ place(search) }}
{{ judge(search) }}
let {{ search.name }}_okhi = ok
let {{ search.name }}_endhi = metric

* bisect: lo fails, hi works
let lo = {{ search.window[0] }}
let hi = {{ search.window[1] }}
repeat {{ steps }}
setplot const
let skew = (lo + hi) / 2
{{ place(search) }}
{{ judge(search) }}
if ok
let hi = skew
else
let lo = skew
end
end
let {{ search.name }}_lo = lo
let {{ search.name }}_hi = hi
print {{ search.name }}_far {{ search.name }}_farok {{ search.name }}_oklo {{ search.name }}_endlo {{ search.name }}_okhi {{ search.name }}_endhi {{ search.name }}_lo {{ search.name }}_hi
{% endfor %}
{% for run in runs %}
* write fixed run {{ run.raw }}
setplot const
let skew = {{ run.value }}
{{ place(run) }}
write {{ run.raw }} v(out) v(in) v(clk)
{% endfor %}
.endc
.end
