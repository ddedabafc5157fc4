{#- Shared parts of the DAC benches: one bench for every rival. `b` is the context of render.bench_context(). -#}
{% macro header(b, what) %}
* {{ b.title }}: {{ what }}
* DAC {{ b.cell }} from {{ b.dac_path }} ({{ b.rc_tag }}), {{ b.bits }} bits; corner {{ b.corner }} = .lib section {{ b.section }}, vdd {{ b.vdd }} V
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ b.model_lib }} {{ b.section }}
{% if b.solver == "klu" %}
* KLU: measured 4x faster than the default sparse solver on the extracted R-C netlists, same currents
.option klu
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

{#- What the block's numpy model is fed, at the code the circuit is at (schematic only: extracted devices have
other names). -#}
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

{#- Output compliance at full scale on the vdd2 bench: where the output stops being a current source. Two DC
sweeps of the output's holding source, the second `window` volts below the first. v_compliance (the spec row) is
the lowest voltage at which the current is within `tolerance` of the current one window higher; v_drop_high and
v_drop_low are where the current falls `tolerance` below its value at the bench voltage, in the upper and the
lower sweep. -1 where a crossing is not found (never a current source below the bench voltage; never fallen by
`tolerance` in that sweep). -#}
{% macro measure_compliance(b, results, temp_expr) %}
{% if b.compliance %}
{{ use_bench(b, "vdd2") }}
alter vcode dc = {{ 2 ** b.bits - 1 }}
dc vop {{ b.compliance.window }} {{ b.vout }} {{ b.compliance.step }}
let i_high = i(vmo)
let i_drop = {{ 1 - b.compliance.tolerance }} * i_high[length(i_high) - 1]
set i_drop_value = "$&i_drop"
let v_drop_high = -1
meas dc v_drop_high when i_high=$i_drop_value cross=last
set high_plot = $curplot
dc vop 0 {{ "%.6g" % (b.vout - b.compliance.window) }} {{ b.compliance.step }}
let i_low = i(vmo)
let ratio = i_low / {$high_plot}.i_high
let v_at_ratio = -1
meas dc v_at_ratio when ratio={{ 1 - b.compliance.tolerance }} cross=last
let v_drop_low = -1
meas dc v_drop_low when i_low=$i_drop_value cross=last
set low_plot = $curplot
* one line per temperature: the numbers go to a plot of their own (a dc plot would repeat them per sweep point)
setplot new
let temp_c = {{ temp_expr }}
let v_compliance = {$low_plot}.v_at_ratio
let v_drop_high = {$high_plot}.v_drop_high
let v_drop_low = {$low_plot}.v_drop_low
let i_at_bench = {$high_plot}.i_high[length({$high_plot}.i_high) - 1]
let i_at_zero = {$low_plot}.i_low[0]
wrdata {{ results }} temp_c v_compliance v_drop_high v_drop_low i_at_bench i_at_zero
destroy all
alter vcode dc = 0
{% endif %}
{% endmacro %}
