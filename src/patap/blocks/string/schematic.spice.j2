{#- The string DAC: its core subcircuit (segments and tree), and (with_top) the V-to-I's subcircuits and the top.
    s: the sizing; every segment is dev.segment.l long. core_pins, pins: the core's and the top's pins in order,
    the lists parents instance them by (Block.interfaces). -#}
{% set dev = s.devices %}
{% set seg_l = dev.segment.l %}
{% set res = dev.segment.model %}
{% set taps = s.n_segments %}
{% macro tap(k) %}{{ "vss" if k == 0 else "t%d" % k }}{% endmacro %}
{% macro tnode(level, j) %}{{ "vin" if level == s.bits - 1 else "l%d_%d" % (level, j) }}{% endmacro %}
{% macro lower(level, j) %}{{ tap(j) if level == 0 else "l%d_%d" % (level - 1, j) }}{% endmacro %}
* {{ core_cell }}: {{ taps }}-segment string of {{ res }} l={{ seg_l }} ({{ "%.0f" % s.r_seg_ohm }} ohm at tt/27 C)
* and a {{ s.bits }}-level binary tree of transmission gates (patap schematic, LVS reference).
* Segment k runs from tap k+1 down to tap k; tap 0 is vss, the top node is fed by the current copy.
* Level l of the tree (bit l) joins node pairs 2j (bit 0: nfet gate db<l>, pfet gate d<l>) and 2j+1 (bit 1: nfet
* gate d<l>, pfet gate db<l>) into node j of the level above; the last level's node is vin. nfet bodies on vss,
* pfet bodies on vdd. Dummy segments at both ends of the row, every terminal on vss.
.subckt {{ core_cell }} {{ core_pins | join(" ") }}
{% for k in range(taps) %}
Xseg{{ k }} {{ "top" if k == taps - 1 else tap(k + 1) }} {{ tap(k) }} vss {{ res }} l={{ seg_l }}
{% endfor %}
{% for j in range(s.n_dummy_units) %}
Xdum{{ j }} vss vss vss {{ res }} l={{ seg_l }}
{% endfor %}
{% for level in range(s.bits) %}
{% for j in range(2 ** (s.bits - 1 - level)) %}
Xtn{{ level }}_{{ 2 * j }} {{ tnode(level, j) }} db{{ level }} {{ lower(level, 2 * j) }} vss {{ dev.tg_n.model }} w={{ dev.tg_n.w }} l={{ dev.tg_n.l }}
Xtp{{ level }}_{{ 2 * j }} {{ tnode(level, j) }} d{{ level }} {{ lower(level, 2 * j) }} vdd {{ dev.tg_p.model }} w={{ dev.tg_p.w }} l={{ dev.tg_p.l }}
Xtn{{ level }}_{{ 2 * j + 1 }} {{ tnode(level, j) }} d{{ level }} {{ lower(level, 2 * j + 1) }} vss {{ dev.tg_n.model }} w={{ dev.tg_n.w }} l={{ dev.tg_n.l }}
Xtp{{ level }}_{{ 2 * j + 1 }} {{ tnode(level, j) }} db{{ level }} {{ lower(level, 2 * j + 1) }} vdd {{ dev.tg_p.model }} w={{ dev.tg_p.w }} l={{ dev.tg_p.l }}
{% endfor %}
{% endfor %}
.ends {{ core_cell }}
{% if with_top %}

{{ vtoi_netlist }}
* {{ s.cell }}: {{ s.bits }}-bit resistor-string DAC into the V-to-I {{ s.vtoi.cell }} (patap schematic, LVS reference)
* {{ s.n_copy }} pfet copies of the V-to-I's bias (gate vbp) feed the string's top with {{ "%.3g" % s.i_string }} A.
* Xcvin: a pfet MOS capacitor from vin to vdd that holds the V-to-I's input at AC (sizing: VIN_DECOUPLING_F).
* pins: vdd vss, iref (reference current in), iout (output current in), d<i>/db<i> (bit i and its complement).
.subckt {{ s.cell }} {{ pins | join(" ") }}
Xvi vdd vss iref vin iout vbp {{ s.vtoi.cell }}
{% for j in range(s.n_copy) %}
Xcopy{{ j }} top vbp vdd vdd {{ dev.bias_copy.model }} w={{ dev.bias_copy.w }} l={{ dev.bias_copy.l }}
{% endfor %}
Xcvin vdd vin vdd vdd {{ dev.vin_cap.model }} w={{ dev.vin_cap.w }} l={{ dev.vin_cap.l }}
Xcore vdd vss top vin {% for i in range(s.bits) %}d{{ i }} {% endfor %}{% for i in range(s.bits) %}db{{ i }} {% endfor %}{{ core_cell }}
.ends {{ s.cell }}
{% endif %}
