{#- The r2r DAC: its ladder subcircuit, and (with_top) the rail buffer's own OTA, the V-to-I's subcircuits and the
    top cell. s: the sizing; the series R are units (dev.unit.l), each 2R leg and the termination one resistor of
    the 2R length (dev.two_r.l), R_ref's units their own length (dev.ref_unit.l). ladder_pins, ota_pins, pins: the
    ladder's, the buffer OTA's and the top's pins in order, the lists parents instance them by (Block.interfaces). -#}
{% set dev = s.devices %}
{% set unit_l = dev.unit.l %}
{% set two_r_l = dev.two_r.l %}
{% set res = dev.unit.model %}
{% set msb = s.bits - 1 %}
{% macro node(i) %}{{ "vin" if i == msb else "n%d" % i }}{% endmacro %}
{% macro fet(name, drain, gate, source, body, d) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ d.model }} w={{ d.w }} l={{ d.l }}
{%- if d.m > 1 %} m={{ d.m }} mult={{ d.m }}{% endif %}
{%- endmacro %}
* {{ ladder_cell }}: {{ s.bits }}-bit voltage-mode R-2R ladder (patap schematic, LVS reference)
* R = {{ res }} l={{ unit_l }} ({{ "%.0f" % s.r_unit_ohm }} ohm at tt/27 C); 2R = ONE {{ res }} l={{ two_r_l }}
* ({{ "%.0f" % s.r_two_r_ohm }} ohm: the heads counted once).
* Leg i: n<i> -> 2R -> s<i>; s<i> to the rail through sw_ref (gate d<i>, {{ dev.sw_ref.w }}/{{ dev.sw_ref.l }}) or to
* vss through sw_gnd (gate db<i>, {{ dev.sw_gnd.w }}/{{ dev.sw_gnd.l }}). n<i> -> R -> n<i+1>; the MSB node is vin.
* Termination: n0 -> 2R -> vss. Dummy units (R's length) at both ends of the row, every terminal on vss.
.subckt {{ ladder_cell }} {{ ladder_pins | join(" ") }}
{% for i in range(s.bits) %}
Xleg{{ i }} {{ node(i) }} s{{ i }} vss {{ res }} l={{ two_r_l }}
Xswr{{ i }} s{{ i }} d{{ i }} rail vss {{ dev.sw_ref.model }} w={{ dev.sw_ref.w }} l={{ dev.sw_ref.l }}
Xswg{{ i }} s{{ i }} db{{ i }} vss vss {{ dev.sw_gnd.model }} w={{ dev.sw_gnd.w }} l={{ dev.sw_gnd.l }}
{% endfor %}
{% for i in range(s.bits - 1) %}
Xser{{ i }} {{ node(i) }} {{ node(i + 1) }} vss {{ res }} l={{ unit_l }}
{% endfor %}
Xterm n0 vss vss {{ res }} l={{ two_r_l }}
{% for j in range(s.n_dummy_units) %}
Xdum{{ j }} vss vss vss {{ res }} l={{ unit_l }}
{% endfor %}
.ends {{ ladder_cell }}
{% if with_top %}

* {{ ota_cell }}: the rail buffer's own one-stage OTA (the V-to-I's circuit, sized for full scale only: its offset
* scales v_ref): pfet_01v8 pair (bodies on vdd), nfet_01v8 mirror load, pfet tail at vbp. pins: {{ ota_pins | join(" ") }}.
* m=N mult=N: N parallel fingers whose mismatch is drawn once for their total area.
.subckt {{ ota_cell }} {{ ota_pins | join(" ") }}
{{ fet("tail", "tail", "vbp", "vdd", "vdd", dev.buf_ota_tail) }}
{{ fet("inp", "d1", "inp", "tail", "vdd", dev.buf_ota_in) }}
{{ fet("inn", "out", "inn", "tail", "vdd", dev.buf_ota_in) }}
{{ fet("ld", "d1", "d1", "vss", "vss", dev.buf_ota_load) }}
{{ fet("lo", "out", "d1", "vss", "vss", dev.buf_ota_load) }}
.ends {{ ota_cell }}

{{ vtoi_netlist }}
* {{ s.cell }}: {{ s.bits }}-bit R-2R DAC into the V-to-I {{ s.vtoi.cell }} (patap schematic, LVS reference)
* rail: {{ s.n_copy }} pfet copies of the V-to-I's bias (gate vbp) into R_ref = {{ s.n_ref_units }} units of l={{ dev.ref_unit.l }} make
* v_ref = {{ "%.4f" % s.v_ref }} V; the buffer's own OTA and an nfet follower (drain on vdd) copy it onto the rail.
* pins: vdd vss, iref (reference current in), iout (output current in), d<i>/db<i> (bit i and its complement).
.subckt {{ s.cell }} {{ pins | join(" ") }}
Xvi vdd vss iref vin iout vbp {{ s.vtoi.cell }}
{% for j in range(s.n_copy) %}
Xcopy{{ j }} vr vbp vdd vdd {{ dev.bias_copy.model }} w={{ dev.bias_copy.w }} l={{ dev.bias_copy.l }}
{% endfor %}
{% for j in range(s.n_ref_units) %}
Xref{{ j }} {{ "vr" if j == 0 else "rr%d" % j }} {{ "vss" if j == s.n_ref_units - 1 else "rr%d" % (j + 1) }} vss {{ dev.ref_unit.model }} l={{ dev.ref_unit.l }}
{% endfor %}
* buffer: OTA (vdd vss vbp inp inn out) drives the follower's gate; its inverting input senses the rail.
* The bleed (gate on vdd, triode) keeps the follower on at code 0; the MOS capacitor on the gate (inverted: the
* gate sits near 1.2 V) makes the gate the loop's dominant pole.
Xbuf vdd vss vbp vr rail gf {{ ota_cell }}
Xfol vdd gf rail vss {{ dev.follower.model }} w={{ dev.follower.w }} l={{ dev.follower.l }}
{% for j in range(dev.bleed.series) %}
Xbleed{{ j }} {{ "rail" if j == 0 else "bl%d" % j }} vdd {{ "vss" if j == dev.bleed.series - 1 else "bl%d" % (j + 1) }} vss {{ dev.bleed.model }} w={{ dev.bleed.w }} l={{ dev.bleed.l }}
{% endfor %}
Xcc vss gf vss vss {{ dev.comp_cap.model }} w={{ dev.comp_cap.w }} l={{ dev.comp_cap.l }}
Xlad rail vss vin {% for i in range(s.bits) %}d{{ i }} {% endfor %}{% for i in range(s.bits) %}db{{ i }} {% endfor %}{{ ladder_cell }}
.ends {{ s.cell }}
{% endif %}
