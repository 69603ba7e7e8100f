* foldscan skew: {{ cell.name }} at {{ corner.name }}, load {{ load }}, D {{ direction }}. D moves
* at skew T before the closing {{ cell.clock }} edge at tclose. The control language hands numbers
* on with six digits, so T travels as three parts (a1 + a2 + a3) that keep its full precision.
* First the window centre Tc by a bisection of fixed step count on the final level of the
* output, then the runs at T = Tc + offset, each written to its own raw file. A flop's clock
* first gives a pulse (preload) that loads D's old level into both its stages. The numbers that
* must outlive a run live in the const plot, because every tran starts a plot of its own.
.include "{{ header }}"
.include "{{ netlist }}"
.param a1=0 a2=0 a3=0
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vclock clk 0 pwl(0 {{ clock_open }}{% if preload %} {{ preload[0] }} {{ clock_open }} {{ preload[0] + clock_edge }} {{ clock_shut }} {{ preload[1] }} {{ clock_shut }} {{ preload[1] + clock_edge }} {{ clock_open }}{% endif %} {{ tclose }} {{ clock_open }} {{ tclose + clock_edge }} {{ clock_shut }}{% if clock_high is not none %} {{ tclose + clock_high }} {{ clock_shut }} {{ tclose + clock_high + clock_edge }} {{ clock_open }}{% endif %})
Vdata in 0 pwl(0 {{ d_from }} { {{ tclose }} - a1 - a2 - a3 - {{ data_edge / 2 }} } {{ d_from }} { {{ tclose }} - a1 - a2 - a3 + {{ data_edge / 2 }} } {{ d_to }})
Cl out 0 {{ load }}
{{ instance }}
.control
setplot const
let lo = {{ window[0] }}
let hi = {{ window[1] }}
{% for end, name in ((window[0], "end_lo"), (window[1], "end_hi")) %}
setplot const
let skew = {{ end }}
{% include "skew_split.inc" %}
tran {{ tstep }} {{ bisect_stop }} 0 {{ tmax }}
write {{ name }}.raw v(out)
{% endfor %}
repeat {{ steps }}
setplot const
let skew = (lo + hi) / 2
{% include "skew_split.inc" %}
  tran {{ tstep }} {{ bisect_stop }} 0 {{ tmax }}
  let last = v(out)[length(v(out)) - 1]
  if last {{ ">" if out_rises else "<" }} {{ corner.vdd / 2 }}
    setplot const
    let hi = skew
  else
    setplot const
    let lo = skew
  end
end
set numdgt=17
setplot const
let tc = (lo + hi) / 2
print tc lo hi
{% for run in runs %}
setplot const
let skew = tc + {{ run.offset }}
{% include "skew_split.inc" %}
tran {{ tstep }} {{ run.tstop }} 0 {{ tmax }}
write {{ run.raw }} v(out) v(clk)
{% if run.meas %}
* tr again by .meas, its thresholds written here: the clock's 50 % point to the output's last
* crossing of 90 % (rising) or 10 % (falling) of VDD
{% set edge = ("RISE" if closing == "fall" else "FALL") if clock_high is not none else ("FALL" if closing == "fall" else "RISE") %}
{% if out_rises %}
meas tran trmeas TRIG v(clk) VAL={{ 0.5 * corner.vdd }} {{ edge }}={{ 2 if preload else 1 }} TARG v(out) VAL={{ 0.9 * corner.vdd }} RISE=LAST
{% else %}
meas tran trmeas TRIG v(clk) VAL={{ 0.5 * corner.vdd }} {{ edge }}={{ 2 if preload else 1 }} TARG v(out) VAL={{ 0.1 * corner.vdd }} FALL=LAST
{% endif %}
print trmeas
{% endif %}
{% endfor %}
.endc
.end
