{% import "characterise/_common.j2" as c %}
{{ c.header(b, "res_high_po_0p35 mismatch, value and temperature coefficient, " ~ b.n ~ " copies of each of "
             ~ (b.lengths | length) ~ " lengths") }}
* each copy: its own ideal current source into r0, r1 and the substrate at ground; R = v(r0) / {{ b.current }} A
* (the kit's model has no voltage coefficient, so the current sets only the voltage it is read at)
{% for length in b.lengths %}
{% set li = loop.index0 %}

* ---- length {{ li }}: L {{ length }} um, w 0.35 um (fixed by the device)
{% for k in range(b.n) %}
Il{{ li }}c{{ k }} 0 l{{ li }}r{{ k }} {{ b.current }}
Xl{{ li }}c{{ k }} l{{ li }}r{{ k }} 0 0 sky130_fd_pr__res_high_po_0p35 l={{ length }} mult=1
.save v(l{{ li }}r{{ k }})
{% endfor %}
{% endfor %}

{{ c.control_start() }}
* {{ b.results }}: rows copy, temp_c, length_index, v_copy = the voltage across that copy (V) at {{ b.current }} A
{% for t in b.temps %}
{{ c.op_at(t) }}
{% for length in b.lengths %}
{% set li = loop.index0 %}
{% set nodes = [] %}
{% for k in range(b.n) %}
{% set _ = nodes.append("v(l" ~ li ~ "r" ~ k ~ ")") %}
{% endfor %}
{{ c.write_copies(b.results, nodes, "length_index", li, "v_copy") }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
