* foldscan skewdyn: {{ cell.name }} at {{ corner.name }}, load {{ load }}, D {{ direction }}. D moves
* at skew T before the closing {{ cell.clock }} edge, and the switch node {{ node }} keeps the charge it
* has then. Two bisections of fixed step count on the output's level at the end of a run give
* TC1 (it leaves the old level) and TC2 (it reaches the new one); then the runs at T = TC1 or
* TC2 + offset. T travels as three six-digit parts, and the numbers that outlive a run live in
* the const plot.
.include "{{ header }}"
.include "{{ netlist }}"
.param a1=0 a2=0 a3=0
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vclock clk 0 pwl(0 {{ clock_open }} {{ tclose }} {{ clock_open }} {{ tclose + clock_edge }} {{ clock_shut }})
Vdata in 0 pwl(0 {{ d_from }} { {{ tclose }} - a1 - a2 - a3 - {{ data_edge / 2 }} } {{ d_from }} { {{ tclose }} - a1 - a2 - a3 + {{ data_edge / 2 }} } {{ d_to }})
Cl out 0 {{ load }}
{{ instance }}
.control
{% for bisection in bisections %}
{% for end, name in ((window[0], bisection.name + "_lo"), (window[1], bisection.name + "_hi")) %}
setplot const
let skew = {{ end }}
{% include "skew_split.inc" %}
tran {{ tstep }} {{ bisect_stop }} 0 {{ tmax }}
write {{ name }}.raw v(out)
{% endfor %}
setplot const
let lo = {{ window[0] }}
let hi = {{ window[1] }}
repeat {{ steps }}
setplot const
let skew = (lo + hi) / 2
{% include "skew_split.inc" %}
  tran {{ tstep }} {{ bisect_stop }} 0 {{ tmax }}
  let last = v(out)[length(v(out)) - 1]
  if last {{ ">" if out_rises else "<" }} {{ bisection.level }}
    setplot const
    let hi = skew
  else
    setplot const
    let lo = skew
  end
end
set numdgt=17
setplot const
let {{ bisection.name }} = (lo + hi) / 2
print {{ bisection.name }}
{% endfor %}
{% for run in runs %}
setplot const
let skew = {{ run.base }} + {{ run.offset }}
{% include "skew_split.inc" %}
tran {{ tstep }} {{ run.tstop }} 0 {{ tmax }}
write {{ run.raw }} v(out) v(clk) v(xdut.{{ node }})
{% if run.meas %}
* tr again by .meas, its thresholds written here: the clock's 50 % point to the output's last
* crossing of 90 % (rising) or 10 % (falling) of VDD
{% if out_rises %}
meas tran trmeas TRIG v(clk) VAL={{ 0.5 * corner.vdd }} {{ "FALL" if closing == "fall" else "RISE" }}=1 TARG v(out) VAL={{ 0.9 * corner.vdd }} RISE=LAST
{% else %}
meas tran trmeas TRIG v(clk) VAL={{ 0.5 * corner.vdd }} {{ "FALL" if closing == "fall" else "RISE" }}=1 TARG v(out) VAL={{ 0.1 * corner.vdd }} FALL=LAST
{% endif %}
print trmeas
{% endif %}
{% endfor %}
.endc
.end
