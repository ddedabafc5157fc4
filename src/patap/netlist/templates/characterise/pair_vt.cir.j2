{% import "characterise/_common.j2" as c %}
{{ c.header(b, "Vgs spread of " ~ b.n ~ " diode-connected copies at a fixed current, nfet_01v8 and pfet_01v8") }}
Vdd vdd 0 {{ b.vdd }}
* nfet copies: source and body at ground, gate = drain fed by an ideal current source from vdd.
* pfet copies: source and body at vdd, gate = drain, the ideal current source sinks to ground.
{% for d in b.devices %}
{% set di = loop.index0 %}

* ---- device set {{ di }}: {{ d.model }} W {{ d.w }} L {{ d.l }}, {{ d.current }} A each
{% for k in range(b.n) %}
{% if d.polarity == "n" %}
Id{{ di }}c{{ k }} vdd d{{ di }}g{{ k }} {{ d.current }}
Xd{{ di }}c{{ k }} d{{ di }}g{{ k }} d{{ di }}g{{ k }} 0 0 {{ d.model }} w={{ d.w }} l={{ d.l }}
{% else %}
Id{{ di }}c{{ k }} d{{ di }}g{{ k }} 0 {{ d.current }}
Xd{{ di }}c{{ k }} d{{ di }}g{{ k }} d{{ di }}g{{ k }} vdd vdd {{ d.model }} w={{ d.w }} l={{ d.l }}
{% endif %}
.save v(d{{ di }}g{{ k }})
{% endfor %}
{% endfor %}

{{ c.control_start() }}
* {{ b.results }}: rows copy, temp_c, device_set, v_gate = the gate-drain node of that copy (V; Vgs for an nfet,
* vdd - Vsg for a pfet)
{% for t in b.temps %}
{{ c.op_at(t) }}
{% for d in b.devices %}
{% set di = loop.index0 %}
{% set nodes = [] %}
{% for k in range(b.n) %}
{% set _ = nodes.append("v(d" ~ di ~ "g" ~ k ~ ")") %}
{% endfor %}
{{ c.write_copies(b.results, nodes, "device_set", di, "v_gate") }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
