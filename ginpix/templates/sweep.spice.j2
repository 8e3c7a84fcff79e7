* {{ kit.name }} {{ model }} at {{ corner }}: DC and noise sweep of every table length, made by ginpix tables
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
{% for device in devices %}

* L = {{ device.l }} um
vs{{ loop.index }} d d{{ loop.index }} 0
{{ device.line }}
h{{ loop.index }} n{{ loop.index }} 0 vs{{ loop.index }} 1
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach vsb {{ vsb | join(" ") }}
  alter vb dc = $vsb
  foreach vds {{ vds | join(" ") }}
    alter vd dc = $vds
{% for chunk in saves | batch(chunk) %}
    save {{ chunk | join(" ") }}
{% endfor %}
    dc vg 0 {{ vgs_stop }} {{ vgs_step }}
    wrdata dc.txt {{ saves | join(" ") }}
    destroy all
    delete all
    foreach vgs {{ vgs | join(" ") }}
      alter vg dc = $vgs
{% for device in devices %}
      noise v(n{{ loop.index }}) vg dec 1 1 10meg
      setplot previous
      wrdata noise{{ loop.index }}.txt onoise_spectrum
      destroy all
{% endfor %}
    end
  end
end
echo sweep done > done.txt
.endc
.end
