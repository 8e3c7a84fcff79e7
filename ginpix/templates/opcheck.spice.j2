* {{ kit.name }} at {{ corner }}: devices off the table grid at table current densities, pass {{ iteration }}, made by ginpix opcheck
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
{% for point in points %}

* {{ point.label }}
vd{{ loop.index }} r{{ loop.index }} 0 dc {{ point.vds }}
vc{{ loop.index }} r{{ loop.index }} d{{ loop.index }} 0
vg{{ loop.index }} g{{ loop.index }} 0 dc {{ point.vgs }} ac 1
{{ point.line }}
h{{ loop.index }} n{{ loop.index }} 0 vc{{ loop.index }} 1
{% endfor %}

* the noise sense chain on a plain resistor
rsense x 0 {{ sense_ohms }}
vsense x 0 dc 0
hsense nsense 0 vsense 1

.control
set num_threads=1
set wr_singlescale
op
{% for chunk in saves | batch(chunk) %}
wrdata op{{ loop.index }}.txt {{ chunk | join(" ") }}
{% endfor %}
{% if final %}
ac lin 1 1k 1k
wrdata ac.txt {% for point in points %}imag(i(vg{{ loop.index }})) {% endfor %}

{% for point in points %}
noise v(n{{ loop.index }}) vg{{ loop.index }} dec 1 1 10meg
setplot previous
wrdata noise{{ loop.index }}.txt onoise_spectrum
destroy all
{% endfor %}
noise v(nsense) vg1 dec 1 1 10meg
setplot previous
wrdata noise_sense.txt onoise_spectrum
destroy all
{% endif %}
echo opcheck done > done.txt
.endc
.end
