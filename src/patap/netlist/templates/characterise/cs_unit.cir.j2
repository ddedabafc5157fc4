{% import "characterise/_common.j2" as c %}
{{ c.header(b, "cs unit current mismatch, " ~ b.n ~ " copies of each of " ~ (b.geometries | length)
             ~ " geometries") }}
Vdd vdd 0 {{ b.vdd }}
* every copy's output is held at VDD/2 through its own ammeter (positive: current into the copy's output)
Vout out 0 {{ b.vout }}
{% for g in b.geometries %}
{% set gi = loop.index0 %}

* ---- geometry {{ gi }}: W {{ g.w }}, cs L {{ g.l_cs }} under cas L {{ g.l_cas }} (L_total {{ g.l_total }}),
* switch {{ g.w }}/{{ b.l_sw }}, unit current {{ g.current }} A
* bias: one diode-connected copy of the unit (cas drain = both gates) fed by the unit current; its own mismatch
* moves every copy alike, so it shifts the mean, not the spread
Ib{{ gi }} vdd bias{{ gi }} {{ g.current }}
Xg{{ gi }}r_cs g{{ gi }}r_mid bias{{ gi }} 0 0 sky130_fd_pr__nfet_01v8 w={{ g.w }} l={{ g.l_cs }}
Xg{{ gi }}r_cas bias{{ gi }} bias{{ gi }} g{{ gi }}r_mid 0 sky130_fd_pr__nfet_01v8 w={{ g.w }} l={{ g.l_cas }}
.save v(bias{{ gi }})
{% for k in range(b.n) %}
Xg{{ gi }}c{{ k }}_cs g{{ gi }}m{{ k }} bias{{ gi }} 0 0 sky130_fd_pr__nfet_01v8 w={{ g.w }} l={{ g.l_cs }}
Xg{{ gi }}c{{ k }}_cas g{{ gi }}x{{ k }} bias{{ gi }} g{{ gi }}m{{ k }} 0 sky130_fd_pr__nfet_01v8 w={{ g.w }} l={{ g.l_cas }}
Xg{{ gi }}c{{ k }}_sw g{{ gi }}o{{ k }} vdd g{{ gi }}x{{ k }} 0 sky130_fd_pr__nfet_01v8 w={{ g.w }} l={{ b.l_sw }}
Vg{{ gi }}c{{ k }} out g{{ gi }}o{{ k }} 0
.save i(vg{{ gi }}c{{ k }})
{% endfor %}
{% endfor %}

{{ c.control_start() }}
* {{ b.bias_results }}: temp_c, then v(bias<g>) of every geometry (V)
* {{ b.results }}: rows copy, temp_c, geometry, i_unit = current into that copy's output (A)
{% for t in b.temps %}
{{ c.op_at(t) }}
wrdata {{ b.bias_results }} temp_c {% for g in b.geometries %}v(bias{{ loop.index0 }}) {% endfor %}

{% for g in b.geometries %}
{% set gi = loop.index0 %}
{% set ammeters = [] %}
{% for k in range(b.n) %}
{% set _ = ammeters.append("i(vg" ~ gi ~ "c" ~ k ~ ")") %}
{% endfor %}
{{ c.write_copies(b.results, ammeters, "geometry", gi, "i_unit") }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
