* {{ geometry }} devices at {{ process }}, ID-VG and ID-VD
.lib "{{ models }}" {{ process }}

* the default gmin of 1e-12 S puts 1.8 pA across each junction at 1.8 V, above the off current
.options gmin=1e-17 abstol=1e-18

{% for class in classes %}
* {{ class.name }}: gate and drain shared by the {{ class.vdd }} V devices
vgate_{{ class.name }} gate_{{ class.name }} 0 0
vdrain_{{ class.name }} drain_{{ class.name }} 0 0
{% if class.pmos %}
egate_{{ class.name }}_p gate_{{ class.name }}_p 0 gate_{{ class.name }} 0 -1
edrain_{{ class.name }}_p drain_{{ class.name }}_p 0 drain_{{ class.name }} 0 -1
{% endif %}
{% for device in class.devices %}
{% set suffix = "_p" if device.polarity < 0 else "" %}
vid_{{ device.name }} drain_{{ class.name }}{{ suffix }} d_{{ device.name }} 0
x{{ device.name }} d_{{ device.name }} gate_{{ class.name }}{{ suffix }} 0 0 {{ device.model }} w={{ device.width }} l={{ device.length }}
{% endfor %}

{% endfor %}
