* {{ cell }} internal energy, {{ pin }} to {{ output }} at {{ process }} {{ temperature }} C and {{ vdd }} V{% for name, _ in side %}, {{ name }} held{% endfor %}

.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options reltol=1e-4 numdgt=10
.temp {{ temperature }}

vsupply vpwr 0 {{ vdd }}
{% for name, level in side %}
vside_{{ name | lower }} side_{{ name | lower }} 0 {{ level }}
{% endfor %}
vin in 0 pulse(0 {{ vdd }} {{ point.start | num }} {{ point.rise | num }} {{ point.fall | num }} {{ point.width | num }} 1)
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

* the run goes a few steps past the window's end, so that a measure at the end lies inside it
.tran {{ point.max_step | num }} {{ (point.stop + 4 * point.max_step) | num }} 0 {{ point.max_step | num }}

* both windows meet where the input starts to fall
.measure tran meter_start find v(meter) at = 0
.measure tran meter_split find v(meter) at = {{ split | num }}
.measure tran meter_end find v(meter) at = {{ point.stop | num }}
.measure tran supply_start find i(vsupply) at = 0
.measure tran supply_held find i(vheld) at = 0
.measure tran output_start find v(out) at = 0
.measure tran output_split find v(out) at = {{ split | num }}
.measure tran output_end find v(out) at = {{ point.stop | num }}
.measure tran input_rise when v(in) = {{ 0.5 * vdd }} rise = 1
.measure tran input_fall when v(in) = {{ 0.5 * vdd }} fall = 1

.end
