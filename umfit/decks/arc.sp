* {{ cell }} {{ pin }} to {{ output }}, {{ corner }}, {{ points | length }} points
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temperature }}
.options reltol=1e-4

vsupply vpwr 0 {{ vdd }}
{% for name, level in side %}
vside_{{ name | lower }} side_{{ name | lower }} 0 {{ level }}
{% endfor %}
vin in 0 pulse(0 {{ vdd }} 10p 10p 10p 1n 1)
xdut {{ connections | join(" ") }} {{ cell }}
cload out 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{% for point in points %}

* {{ point.name }}: slew {{ point.slew | num }} load {{ point.load | num }}
alter @vin[pulse] = [ 0 {{ vdd }} {{ point.start | num }} {{ point.rise | num }} {{ point.fall | num }} {{ point.width | num }} 1 ]
alter cload = {{ point.load | num }}
tran {{ point.max_step | num }} {{ point.stop | num }} 0 {{ point.max_step | num }}
wrdata {{ point.name }}.txt v(in) v(out) i(vin)
destroy all
{% endfor %}
quit
.endc
.end
