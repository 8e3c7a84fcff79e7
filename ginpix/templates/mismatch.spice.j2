* {{ kit.name }} {{ model }} at {{ corner }}: {{ pairs }} pairs at each size, mismatch models, seed {{ seed }}, made by ginpix tables
{% for line in models %}
{{ line }}
{% endfor %}
.option seed={{ seed }}
.temp {{ temp }}

vg g 0 dc {{ vgs }}
vd d 0 dc {{ vds }}
{% for device in devices %}
{{ device.line }}
{% endfor %}

{% for chunk in saves | batch(chunk) %}
.save {{ chunk | join(" ") }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
op
{% for chunk in saves | batch(chunk) %}
wrdata mismatch{{ loop.index }}.txt {{ chunk | join(" ") }}
{% endfor %}
echo mismatch done > done.txt
.endc
.end
