* closed ring of {{ stages }} {{ cell }} on its extracted netlist, {{ sample }} of the parameter map
{% for line in library %}
{{ line }}
{% endfor %}
.include "{{ netlist }}"
.options reltol=1e-4

vsupply vpwr 0 {{ vdd | num }}
{% for line in instances %}
{{ line }}
{% endfor %}
* wiring between the stages
{% for index in range(stages) %}
cwire{{ index }} n{{ index }} 0 {{ wiring | num }}
{% endfor %}
.ic{% for node, level in levels %} v({{ node }})={{ level | num }}{% endfor %}

{% if devices %}
* ID-VG of both transistors at the linear drain voltage, the pfet's biases negated
vgate gate 0 0
vdrain drain 0 {{ drain | num }}
egate_p gate_p 0 gate 0 -1
edrain_p drain_p 0 drain 0 -1
{% for device in devices %}
vid_{{ device.name }} {{ device.drain }} d_{{ device.name }} 0
x{{ device.name }} d_{{ device.name }} {{ device.gate }} 0 0 {{ device.model }} w={{ device.width }} l={{ device.length }}
{% endfor %}
{% endif %}
