* {{ kit.name }} {{ model }} at {{ corner }}: DC sweep of every width and length of the width correction, made by ginpix tables
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

vg g 0 dc 0
vd d 0 dc {{ vds }}
{% for device in devices %}
{{ device.line }}
{% endfor %}

.control
set num_threads=1
set ng_nomodcheck
set wr_singlescale
set appendwrite
{% for chunk in saves | batch(chunk) %}
save {{ chunk | join(" ") }}
dc vg 0 {{ vgs_stop }} {{ vgs_step }}
wrdata widths{{ loop.index }}.txt {{ chunk | join(" ") }}
destroy all
{% endfor %}
echo widths done > done.txt
.endc
.end
