* {{ kit.name }} RCCM{{ ' with the paper\'s fixed bias' if paper else '' }} at {{ corner }}, I_IN = {{ iin }} uA, V_OUT = {{ vout }} V, made by ginpix operating
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

* supply, detector, bias sink and output
vdd VDD 0 dc {{ vdd }}
iin 0 IIN dc {{ iin }}u{{ ' ac 1' if ac else '' }}
cin IIN 0 {{ detector }}
iref IBIAS 0 dc {{ iref }}u
vout IOUT 0 dc {{ vout }}

* the block
{% for line in lines %}
{{ line }}
{% endfor %}

* drain current sense
{% for line in senses %}
{{ line }}
{% endfor %}

* P5's 20 um bin of the SKY130 pfet has a negative Pclm at ss, 85 C, and ngspice's model check
* stops on it, so the check is off here as it is in the signoff decks
.control
set num_threads=1
set ng_nomodcheck
set wr_singlescale
op
wrdata op.txt {{ saves | join(" ") }}
{% for chunk in device_saves | batch(chunk) %}
wrdata devices{{ loop.index }}.txt {{ chunk | join(" ") }}
{% endfor %}
{% if sweep %}
dc vout {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
wrdata sweep.txt i(vout) v(x) v(g4)
{% endif %}
{% if ac %}
ac dec {{ ac.per_decade }} {{ ac.start }} {{ ac.stop }}
wrdata ac.txt i(vout)
{% endif %}
echo operating done > done.txt
.endc
.end
