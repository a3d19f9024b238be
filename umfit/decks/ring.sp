* closed ring of {{ count }} {{ cell }} at {{ process }}

.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options reltol=1e-4

vsupply vpwr 0 {{ vdd | num }}
{% for name, level in side %}
vside_{{ name }} side_{{ name }} 0 {{ level | num }}
{% endfor %}
{% for line in instances %}
{{ line }}
{% endfor %}
.ic{% for node, level in levels %} v({{ node }})={{ level | num }}{% endfor %}

