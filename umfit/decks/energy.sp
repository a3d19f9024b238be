* {{ cell }} internal energy, {{ pin }} to {{ output }} at {{ process }} and {{ vdd }} V{% for name, _ in side %}, {{ name }} held{% endfor %}

.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options reltol=1e-4 numdgt=10

vsupply vpwr 0 {{ vdd }}
{% for name, level in side %}
vside_{{ name | lower }} side_{{ name | lower }} 0 {{ level }}
{% endfor %}
vin in 0 pwl({% for time, share in point.source %} {{ time | num }} {{ (share * vdd) | num }}{% endfor %})
xdut {{ connections | join(" ") }} {{ cell }}
cload out 0 {{ point.load | num }}

* a second cell with its input held high, whose own supply reads that state's leakage at the operating point
vheld held_vpwr 0 {{ vdd }}
vheld_in held_in 0 {{ vdd }}
xheld {{ held | join(" ") }} {{ cell }}

* energy meter
* the supply's power charges 1 fF, so v(meter) reads femtojoules; it is held at 0 V through the operating point
bmeter 0 meter i = -v(vpwr) * i(vsupply)
cmeter meter 0 1f
.ic v(meter) = 0
