{#- Shared parts of the DAC benches: one bench for every rival. `b` is the context of render.bench_context(). -#}
{% macro header(b, what) %}
* {{ b.title }}: {{ what }}
* DAC {{ b.cell }} from {{ b.dac_path }} ({{ b.rc_tag }}), {{ b.bits }} bits; corner {{ b.corner }} = .lib section {{ b.section }}, vdd {{ b.vdd }} V
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ b.model_lib }} {{ b.section }}
.include {{ b.dac_path }}
{% endmacro %}

{% macro supplies(b) %}
Vdd vdd 0 {{ b.vdd }}
* the DAC's vdd pin through a 0 V meter: i(vmdd) is the current the DAC itself takes from vdd
Vmdd vdd vdd_dac 0
* reference current from vdd into the DAC's iref pin (each design chooses its value; it counts in the supply)
Iref vdd iref {{ b.iref }}
* vss to ground through an ammeter: i(vss) is the supply current out of the DAC (vdd + iref + iout + ioutn)
Vss vss 0 0
{% endmacro %}

{#- The tap mirror's input holds iout; a steering DAC's ioutn goes to the same voltage. -#}
{% macro outputs(b) %}
* the output(s) held at vdd*{{ b.vout_fraction }}; -i(vop) is the current the DAC sinks from iout
Vop iout 0 {{ b.vout }}
{% if b.steers %}
Von ioutn 0 {{ b.vout }}
{% endif %}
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
let iout = -i(vop)
let ioutn = {{ "-i(von)" if b.steers else "0" }}
let i_supply = i(vss)
let i_vdd = i(vmdd)
let v_iref = v(iref)
wrdata {{ results }} temp_c {{ "sample " if sample_expr is not none }}code iout ioutn i_supply i_vdd v_iref
destroy all
{% endmacro %}

{#- What the block's numpy model is fed, at the code the circuit is at (schematic only: extracted devices have
other names). -#}
{% macro measure_probes(b, results, temp_expr, sample_expr) %}
{% if b.probes %}
op
let temp_c = {{ temp_expr }}
let sample = {{ sample_expr }}
{% for p in b.probes %}
let {{ p.name }} = {{ p.vector }}
{% endfor %}
wrdata {{ results }} temp_c sample {% for p in b.probes %}{{ p.name }} {% endfor %}

destroy all
{% endif %}
{% endmacro %}

{#- Output compliance at the code the circuit is at: where the output stops being a current source. Two DC
sweeps of the output's holding source, the second `window` volts above the first; v_compliance is the lowest
voltage at which the current is within `tolerance` of the current one window higher (-1 when it never is: the
output is no current source anywhere below the bench voltage). -#}
{% macro measure_compliance(b, results, temp_expr) %}
{% if b.compliance %}
dc vop {{ b.compliance.window }} {{ b.vout }} {{ b.compliance.step }}
let i_high = -i(vop)
set high_plot = $curplot
dc vop 0 {{ "%.6g" % (b.vout - b.compliance.window) }} {{ b.compliance.step }}
let i_low = -i(vop)
let ratio = i_low / {$high_plot}.i_high
let v_at_ratio = -1
meas dc v_at_ratio when ratio={{ 1 - b.compliance.tolerance }} cross=last
set low_plot = $curplot
* one line per temperature: the numbers go to a plot of their own (a dc plot would repeat them per sweep point)
setplot new
let temp_c = {{ temp_expr }}
let v_compliance = {$low_plot}.v_at_ratio
let i_at_bench = {$high_plot}.i_high[length({$high_plot}.i_high) - 1]
let i_at_zero = {$low_plot}.i_low[0]
wrdata {{ results }} temp_c v_compliance i_at_bench i_at_zero
destroy all
{% endif %}
{% endmacro %}
