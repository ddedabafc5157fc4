{% import "characterise/_common.j2" as c %}
{{ c.header(b, "tap mirror input: diode-connected PMOS at the DAC's full-scale current") }}
Vdd vdd 0 {{ b.vdd }}
* each diode: source and body at vdd, gate = drain = the node the DAC output sinks its current from
{% for d in b.diodes %}
{% set di = loop.index0 %}
* {{ d.name }}: {{ d.model }} W {{ d.w }} L {{ d.l }} m={{ d.m }} at {{ b.current }} A
Xt{{ di }} t{{ di }} t{{ di }} vdd vdd {{ d.model }} w={{ d.w }} l={{ d.l }} m={{ d.m }}
It{{ di }} t{{ di }} 0 {{ b.current }}
{% endfor %}

{{ c.control_start() }}
* {{ b.results }}: temp_c, then v(t<i>) = the diode node of diode i (V)
{% for t in b.temps %}
{{ c.op_at(t) }}
wrdata {{ b.results }} temp_c {% for d in b.diodes %}v(t{{ loop.index0 }}) {% endfor %}

destroy all
{% endfor %}
.endc
.end
