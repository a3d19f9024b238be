* {{ geometry }} devices at {{ process }}, ID-VG and ID-VD at {{ temperatures | length }} temperatures
.lib "{{ models }}" {{ process }}
.temp {{ temperatures[0] }}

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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{% for temperature in temperatures %}
{% set step = loop.index0 %}

* {{ temperature }} C
option temp={{ temperature }}
{% for class in classes %}
{% set ammeters %}{% for device in class.devices %} i(vid_{{ device.name }}){% endfor %}{% endset %}
alter vdrain_{{ class.name }} = {{ class.linear }}
dc vgate_{{ class.name }} {{ class.gate_start }} {{ class.vdd }} {{ class.gate_step }}
wrdata t{{ step }}_{{ class.name }}_linear.txt{{ ammeters }}
destroy all
alter vdrain_{{ class.name }} = {{ class.vdd }}
dc vgate_{{ class.name }} {{ class.gate_start }} {{ class.vdd }} {{ class.gate_step }}
wrdata t{{ step }}_{{ class.name }}_saturation.txt{{ ammeters }}
destroy all
{% for gate in class.output_gates %}
alter vgate_{{ class.name }} = {{ gate }}
dc vdrain_{{ class.name }} 0 {{ class.vdd }} {{ class.drain_step }}
wrdata t{{ step }}_{{ class.name }}_output{{ loop.index0 }}.txt{{ ammeters }}
destroy all
{% endfor %}
alter vgate_{{ class.name }} = 0
alter vdrain_{{ class.name }} = 0
{% endfor %}
{% endfor %}
quit
.endc
.end
