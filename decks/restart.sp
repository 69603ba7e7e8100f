* foldscan restart: {{ cell.name }} at {{ corner.name }}, load {{ load }}, D {{ direction }}, {{ mode }}.
{% if mode == "hang" %}
* The skew deck's runs at T = Tc + offset (a flop's clock first gives its preload pulse), cut
* at t_h inside their hang, every node saved;
* each then runs on to its full length (v(out), v(clk), the loop node), so its tr can be held against
* the study's and its loop node shows when it leaves the hang.
{% else %}
* From a hang run's state at t_h: every node set by .ic, the sources held at their levels of
* t_h, the loop node {{ loop_node }} offset by dv{% if toward %} (here every node moved by dv times its step toward
* the neighbouring run's state, so dv is a share of that step){% endif %}. dv travels as three parts (d1 + d2 + d3), as the
* skew does in skew.sp; numparam writes the .ic value with 16 digits. The offset is bisected
* between the two decisions of the loop node (its level at the end of the run), then the runs
* at the offsets of the list are written, each to its own raw file.
{% endif %}
.include "{{ header }}"
.include "{{ netlist }}"
.param a1=0 a2=0 a3=0 d1=0 d2=0 d3=0
.options reltol={{ reltol }} vntol=1e-9 abstol=1e-14
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
{% if mode == "hang" %}
Vclock clk 0 pwl(0 {{ clock_open }}{% if preload %} {{ preload[0] }} {{ clock_open }} {{ preload[0] + clock_edge }} {{ clock_shut }} {{ preload[1] }} {{ clock_shut }} {{ preload[1] + clock_edge }} {{ clock_open }}{% endif %} {{ tclose }} {{ clock_open }} {{ tclose + clock_edge }} {{ clock_shut }})
Vdata in 0 pwl(0 {{ d_from }} { {{ tclose }} - a1 - a2 - a3 - {{ data_edge / 2 }} } {{ d_from }} { {{ tclose }} - a1 - a2 - a3 + {{ data_edge / 2 }} } {{ d_to }})
{% else %}
Vclock clk 0 {{ clock_shut }}
Vdata in 0 {{ d_to }}
{% for node, volts in state.items() %}
{% if toward %}
.ic v({{ node }})={ {{ volts }} + (d1 + d2 + d3) * ({{ toward[node] }}) }
{% elif node == loop_node %}
.ic v({{ node }})={ {{ volts }} + d1 + d2 + d3 }
{% else %}
.ic v({{ node }})={{ volts }}
{% endif %}
{% endfor %}
{% endif %}
Cl out 0 {{ load }}
{{ instance }}
.control
set numdgt=17
{% if mode == "hang" %}
{% for run in runs %}
setplot const
let skew = {{ tc }} + {{ run.offset }}
{% include "skew_split.inc" %}
tran {{ tstep }} {{ t_h }} 0 {{ tmax }}
write {{ run.hang }} all
setplot const
let skew = {{ tc }} + {{ run.offset }}
{% include "skew_split.inc" %}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write {{ run.full }} v(out) v(clk) v({{ loop_node }})
{% endfor %}
{% else %}
* the window's ends must decide apart; lo and hi move toward the separatrix
setplot const
let lo = {{ window[0] }}
let hi = {{ window[1] }}
{% for end, name in ((window[0], "end_lo"), (window[1], "end_hi")) %}
setplot const
let skew = {{ end }}
{% include "restart_split.inc" %}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}{{ uic }}
write {{ name }}.raw v(out) v({{ loop_node }})
{% if name == "end_lo" %}
* a variable, not a vector: every tran starts a plot of its own
let up = v({{ loop_node }})[length(v({{ loop_node }})) - 1] gt {{ corner.vdd / 2 }}
if up
  set lo_up = 1
else
  set lo_up = 0
end
{% endif %}
{% endfor %}
repeat {{ steps }}
setplot const
let skew = (lo + hi) / 2
{% include "restart_split.inc" %}
  tran {{ tstep }} {{ tstop }} 0 {{ tmax }}{{ uic }}
  let up = v({{ loop_node }})[length(v({{ loop_node }})) - 1] gt {{ corner.vdd / 2 }}
  if up eq $lo_up
    setplot const
    let lo = skew
  else
    setplot const
    let hi = skew
  end
end
setplot const
let dstar = (lo + hi) / 2
print dstar lo hi
{% for run in runs %}
setplot const
let skew = dstar + ({{ run.sign }}) * {{ run.r }} * abs(dstar)
print skew
{% include "restart_split.inc" %}
tran {{ tstep }} {{ run.tstop }} 0 {{ tmax }}{{ uic }}
write {{ run.raw }} {{ run.save }}
{% endfor %}
{% endif %}
.endc
.end
