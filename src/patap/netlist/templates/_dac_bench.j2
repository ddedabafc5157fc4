{#- Shared parts of the DAC benches: one bench for every rival. `b` is the context of render.bench_context(). -#}
{% import "_compliance.j2" as compliance %}
{% macro header(b, what) %}
* {{ b.title }}: {{ what }}
* DAC {{ b.cell }} from {{ b.dac_path }} ({{ b.rc_tag }}), {{ b.bits }} bits; corner {{ b.corner }} = .lib section {{ b.section }}, vdd {{ b.vdd }} V
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ b.model_lib }} {{ b.section }}
{% if b.solver == "klu" %}
* KLU: measured 4x faster than the default sparse solver on the extracted R-C netlists, same currents
.option klu
* KLU's relative pivot threshold, raised from its 1e-3 (render.KLU_PIVREL says why)
.option pivrel={{ klu_pivrel }}
{% endif %}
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

{#- Two loads on each output, one at a time, chosen by two bench resistors (connected: b.r_on, open: b.r_off):
the "vdd2" bench holds the output at vdd*fraction with a source; the "tap" bench sinks it from the tap mirror's
diode-connected PMOS input to vdd, so that the output voltage moves with the code as in the pulse former. A
0 V meter at each pin reads the DAC's current whichever load is on. -#}
{% macro outputs(b) %}
* loads: "vdd2" = a source at vdd*{{ b.vout_fraction }} through Rhold; "tap" = the tap mirror's input through Rtap
* ({{ b.tap.model }} {{ b.tap.m }} x W {{ b.tap.w }} / L {{ b.tap.l }}, diode-connected from vdd); i(vmo) is the
* current the DAC sinks from iout. The vdd2 load is on at the start.
Vmo oload iout 0
Rhold oload ohold {{ b.r_on }}
Vop ohold 0 {{ b.vout }}
Rtap oload otap {{ b.r_off }}
Xtap otap otap vdd vdd {{ b.tap.model }} w={{ b.tap.w }} l={{ b.tap.l }} m={{ b.tap.m }}
{% if b.steers %}
* ioutn: the same two loads (the tap's dump side is a twin diode)
Vmon nload ioutn 0
Rholdn nload nhold {{ b.r_on }}
Von nhold 0 {{ b.vout }}
Rtapn nload ntap {{ b.r_off }}
Xtapn ntap ntap vdd vdd {{ b.tap.model }} w={{ b.tap.w }} l={{ b.tap.l }} m={{ b.tap.m }}
{% endif %}
* the circuit's own temperature, written beside every result (checks that `set temp` took after each redraw)
Btemp tmon 0 V = temper
{% endmacro %}

{#- Switch the output loads to bench `name` ("vdd2" or "tap"). -#}
{% macro use_bench(b, name) %}
alter rhold = {{ b.r_on if name == "vdd2" else b.r_off }}
alter rtap = {{ b.r_on if name == "tap" else b.r_off }}
{% if b.steers %}
alter rholdn = {{ b.r_on if name == "vdd2" else b.r_off }}
alter rtapn = {{ b.r_on if name == "tap" else b.r_off }}
{% endif %}
{% endmacro %}

{% macro data_sources(b, code) %}
* data bits rail to rail, d<i> and its complement db<i>; code {{ code }} to start
{% for i in range(b.bits) %}
Vd{{ i }} d{{ i }} 0 {{ b.vdd if bit(code, i) else 0 }}
Vdb{{ i }} db{{ i }} 0 {{ 0 if bit(code, i) else b.vdd }}
{% endfor %}
{% endmacro %}

{#- The code as one swept source: every code in one DC sweep (one warm-started solve a code, instead of an
operating point from scratch). Bit i of v(code) rail to rail; the +0.5 keeps floor() off the integers. -#}
{% macro code_sources(b) %}
* data bits from one swept source: code = v(code), bit i rail to rail, db<i> its complement
Vcode code 0 0
{% for i in range(b.bits) %}
Bd{{ i }} d{{ i }} 0 V = {{ b.vdd }} * (floor((v(code) + 0.5) / {{ 2 ** i }}) - 2 * floor((v(code) + 0.5) / {{ 2 ** (i + 1) }}))
Bdb{{ i }} db{{ i }} 0 V = {{ b.vdd }} - v(d{{ i }})
{% endfor %}
{% endmacro %}

{% macro instance(b) %}
* connected by pin NAME, in the order of the included .subckt line: {{ b.pins | join(" ") }}
Xdac {{ b.nodes | join(" ") }} {{ b.cell }}
{% endmacro %}

{#- Every code in one DC sweep on bench `name`, one line a code appended to `results` (wrdata repeats the
header per append). Every column is a vector of the sweep's length. -#}
{% macro sweep_codes(b, name, results, temp_expr, sample_expr=none) %}
{{ use_bench(b, name) }}
dc vcode 0 {{ 2 ** b.bits - 1 }} 1
let code = v(code)
let temp_c = 0 * code + {{ temp_expr }}
let temp_circuit = v(tmon)
{% if sample_expr is not none %}
let sample = 0 * code + {{ sample_expr }}
{% endif %}
let bench = 0 * code + {{ b.bench_ids[name] }}
let iout = i(vmo)
let ioutn = {{ "i(vmon)" if b.steers else "0 * code" }}
let i_supply = i(vss)
let i_vdd = i(vmdd)
let v_iref = v(iref)
let v_out = v(oload)
wrdata {{ results }} temp_c temp_circuit {{ "sample " if sample_expr is not none }}bench code iout ioutn i_supply i_vdd v_iref v_out
destroy all
{% endmacro %}

{#- What the block's numpy model is fed, at the code the circuit is at (on an extracted netlist, the devices and
nodes the block found there). -#}
{% macro measure_probes(b, results, temp_expr, sample_expr) %}
{% if b.probes %}
{{ use_bench(b, "vdd2") }}
alter vcode dc = {{ 2 ** b.bits - 1 }}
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

{#- Output compliance at full scale on the vdd2 bench: where the output stops being a current source (the one
definition in _compliance.j2), the outputs' holding source swept. -#}
{% macro measure_compliance(b, results, temp_expr) %}
{% if b.compliance %}
{{ use_bench(b, "vdd2") }}
alter vcode dc = {{ 2 ** b.bits - 1 }}
{{ compliance.sweeps("vop", "i(vmo)", b.vout, b.compliance, results, temp_expr) }}
alter vcode dc = 0
{% endif %}
{% endmacro %}
