* foldscan dpin: {{ cell.name }} at {{ corner.name }}, a kit {{ driver_name }} on D.
* Each run ramps the input of two copies of the driver with GATE held at a level: one drives
* the latch's D, the other a capacitor of the Liberty's D capacitance. Each run writes its raw
* file.
.include "{{ header }}"
.include "{{ netlist }}"
.include "{{ kit_netlist }}"
.options reltol={{ reltol }}
Vdd vdd 0 {{ corner.vdd }}
{% for pin, volts in bias.items() %}
V{{ pin }} {{ pin | lower }} 0 {{ volts }}
{% endfor %}
Vdrive a 0 pwl(0 0 1 0)
Vgate clk 0 pwl(0 0 1 0)
{{ drivers }}
Cd dc 0 1e-15
Cl out 0 {{ load }}
{{ instance }}
.control
{% for run in runs %}
alter @Vdrive[pwl] = [ {{ run.drive }} ]
alter @Vgate[pwl] = [ {{ run.gate }} ]
alter Cd = {{ run.cap }}
tran {{ tmax }} {{ run.stop }} 0 {{ tmax }}
write {{ run.raw }} v(a) v(in) v(dc)
{% endfor %}
.endc
.end
