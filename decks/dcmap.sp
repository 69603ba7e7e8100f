* foldscan dcmap: {{ cell.name }} at {{ corner.name }}; the output is forced by Vout and
* i(Vout), the current the cell drives into it, is read over Vin x Vout windows.
.include "{{ header }}"
.include "{{ netlist }}"
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vin in 0 0
Vout out 0 0
{{ instance }}
.control
{% for window in windows %}
alter Vin dc={{ window.vin[0] }}
dc Vout {{ window.vout[0] }} {{ window.vout[1] }} {{ window.vout[2] }}{% if window.vin | length == 3 %} Vin {{ window.vin[0] }} {{ window.vin[1] }} {{ window.vin[2] }}{% endif %}

write {{ window.raw }} v(in) v(out) i(Vout)
{% endfor %}
.endc
.end
