* foldscan transfer: {{ cell.name }} at {{ corner.name }}, its switch's input cut from D's buffer
* and driven from in. With the clock open the switch node follows in, so a DC sweep gives the
* output inverter's own transfer from that node. An AC sweep at VDD / 2 then gives the
* admittance into the switch: its resistance in series with the node's capacitance.
.include "{{ header }}"
.include "{{ netlist }}"
.options reltol=1e-6 vntol=1e-9
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vclock clk 0 {{ clock_open }}
Vdata in 0 dc 0 ac 1
{{ instance }}
.control
dc Vdata 0 {{ corner.vdd }} {{ step }}
write transfer.raw v(in) v(out) v(xdut.{{ node }})
alter Vdata dc={{ corner.vdd / 2 }}
ac dec {{ per_decade }} 1e6 1e13
write ac.raw i(vdata)
.endc
.end
