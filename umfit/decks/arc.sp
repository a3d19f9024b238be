* {{ cell }} {{ pin }} to {{ output }} at {{ process }}{% for name, _ in side %}, {{ name }} held{% endfor %}

.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options reltol=1e-4

vsupply vpwr 0 0
{% for name, _ in side %}
vside_{{ name | lower }} side_{{ name | lower }} 0 0
{% endfor %}
{# the source's corners are set by each request, and alter needs as many here #}
vin in 0 pwl({% for time, level in placeholder %} {{ time | num }} {{ level | num }}{% endfor %})
xdut {{ connections | join(" ") }} {{ cell }}
cload out 0 1f
