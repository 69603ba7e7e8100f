* foldscan sync2: the mapped {{ design }} at {{ corner.name }}, one transient. Each instance is the
* cell's transistor netlist; the clocks and D are ramped by the kit's driver waveform.
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol={{ reltol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
{% for port, pairs in sources.items() %}
V{{ port }} {{ port | lower }} 0 pwl({{ pairs }})
{% endfor %}
{% for net, cap in loads.items() %}
Cl_{{ net }} {{ net | lower }} 0 {{ cap }}
{% endfor %}
{% for line in instances %}
{{ line }}
{% endfor %}
.ic{% for net in held_low %} v({{ net }})=0{% endfor %}

.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write sync2.raw {{ saved }}
.endc
.end
