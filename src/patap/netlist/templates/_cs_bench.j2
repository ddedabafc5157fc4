{#- Shared parts of the cs DAC benches. `b` is the bench context built by render.cs_bench_context(). -#}
{% macro header(b, what) %}
* {{ b.title }}: {{ what }}
* DAC {{ b.cell }} from {{ b.dac_path }} ({{ b.rc_tag }}), {{ b.bits }} bits; corner {{ b.corner }} = .lib section {{ b.section }}, vdd {{ b.vdd }} V
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ b.model_lib }} {{ b.section }}
.include {{ b.dac_path }}
{% endmacro %}

{% macro supplies(b) %}
Vdd vdd 0 {{ b.vdd }}
* reference current from vdd into the DAC's diode-connected reference unit
Iref vdd iref {{ b.iref }}
* vss to ground through an ammeter: i(vss) is the supply current out of the DAC (iref + ioutp + ioutn)
Vss vss 0 0
{% endmacro %}

{% macro data_sources(b, code) %}
* data bits rail to rail, d<i> and its complement db<i>; code {{ code }} to start
{% for i in range(b.bits) %}
Vd{{ i }} d{{ i }} 0 {{ b.vdd if bit(code, i) else 0 }}
Vdb{{ i }} db{{ i }} 0 {{ 0 if bit(code, i) else b.vdd }}
{% endfor %}
{% endmacro %}

{% macro instance(b) %}
* connected by pin NAME, in the order of the included .subckt line: {{ b.pins | join(" ") }}
Xdac {{ b.nodes | join(" ") }} {{ b.cell }}
{% endmacro %}

{% macro set_code(b, code) %}
{% for i in range(b.bits) %}
alter vd{{ i }} dc = {{ b.vdd if bit(code, i) else 0 }}
alter vdb{{ i }} dc = {{ 0 if bit(code, i) else b.vdd }}
{% endfor %}
{% endmacro %}

{#- One operating point at `code`, its numbers appended to `results` (wrdata repeats the header per append). -#}
{% macro measure_code(b, code, results, temp_expr, sample_expr=none) %}
{{ set_code(b, code) }}op
let temp_c = {{ temp_expr }}
{% if sample_expr is not none %}
let sample = {{ sample_expr }}
{% endif %}
let code = {{ code }}
let iout_p = -i(vop)
let iout_n = -i(von)
let i_supply = i(vss)
let v_iref = v(iref)
wrdata {{ results }} temp_c {{ "sample " if sample_expr is not none }}code iout_p iout_n i_supply v_iref
destroy all
{% endmacro %}

{#- Drain current of each unit's lower current source (schematic only: extracted devices have other names). -#}
{% macro measure_units(b, results, temp_expr, sample_expr) %}
{% if b.unit_devices %}
op
let temp_c = {{ temp_expr }}
let sample = {{ sample_expr }}
{% for u in b.unit_devices %}
let iu_{{ u.name }} = {{ u.vector }}
{% endfor %}
wrdata {{ results }} temp_c sample {% for u in b.unit_devices %}iu_{{ u.name }} {% endfor %}

destroy all
{% endif %}
{% endmacro %}
