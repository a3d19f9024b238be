* {{ cell }} {{ pin }} to {{ output }} at {{ process }}{% for name, _ in side %}, {{ name }} held{% endfor %}

.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options reltol=1e-4

vsupply vpwr 0 0
{% for name, _ in side %}
vside_{{ name | lower }} side_{{ name | lower }} 0 0
{% endfor %}
vin in 0 pulse(0 0 10p 10p 10p 1n 1)
xdut {{ connections | join(" ") }} {{ cell }}
cload out 0 1f
