{#- The r2r DAC: its ladder subcircuit, and (with_top) the V-to-I's subcircuits and the top cell.
    s: the sizing; every resistor is one unit (dev.unit.l). ladder_pins, pins: the ladder's and the top's pins in
    order, the lists parents instance them by (Block.interfaces). -#}
{% set dev = s.devices %}
{% set unit_l = dev.unit.l %}
{% set res = dev.unit.model %}
{% set msb = s.bits - 1 %}
{% macro node(i) %}{{ "vin" if i == msb else "n%d" % i }}{% endmacro %}
* {{ ladder_cell }}: {{ s.bits }}-bit voltage-mode R-2R ladder (patap schematic, LVS reference)
* unit R = {{ res }} l={{ unit_l }} ({{ "%.0f" % s.r_unit_ohm }} ohm at tt/27 C); 2R = two units in series.
* Leg i: n<i> -> 2R -> s<i>; s<i> to the rail through sw_ref (gate d<i>, {{ dev.sw_ref.w }}/{{ dev.sw_ref.l }}) or to
* vss through sw_gnd (gate db<i>, {{ dev.sw_gnd.w }}/{{ dev.sw_gnd.l }}). n<i> -> R -> n<i+1>; the MSB node is vin.
* Termination: n0 -> 2R -> vss. Dummy units at both ends of the row, every terminal on vss.
.subckt {{ ladder_cell }} {{ ladder_pins | join(" ") }}
{% for i in range(s.bits) %}
Xleg{{ i }}a {{ node(i) }} m{{ i }} vss {{ res }} l={{ unit_l }}
Xleg{{ i }}b m{{ i }} s{{ i }} vss {{ res }} l={{ unit_l }}
Xswr{{ i }} s{{ i }} d{{ i }} rail vss {{ dev.sw_ref.model }} w={{ dev.sw_ref.w }} l={{ dev.sw_ref.l }}
Xswg{{ i }} s{{ i }} db{{ i }} vss vss {{ dev.sw_gnd.model }} w={{ dev.sw_gnd.w }} l={{ dev.sw_gnd.l }}
{% endfor %}
{% for i in range(s.bits - 1) %}
Xser{{ i }} {{ node(i) }} {{ node(i + 1) }} vss {{ res }} l={{ unit_l }}
{% endfor %}
Xterma n0 t0 vss {{ res }} l={{ unit_l }}
Xtermb t0 vss vss {{ res }} l={{ unit_l }}
{% for j in range(s.n_dummy_units) %}
Xdum{{ j }} vss vss vss {{ res }} l={{ unit_l }}
{% endfor %}
.ends {{ ladder_cell }}
{% if with_top %}

{{ vtoi_netlist }}
* {{ s.cell }}: {{ s.bits }}-bit R-2R DAC into the V-to-I {{ s.vtoi.cell }} (patap schematic, LVS reference)
* rail: {{ s.n_copy }} pfet copies of the V-to-I's bias (gate vbp) into R_ref = {{ s.n_ref_units }} units make
* v_ref = {{ "%.4f" % s.v_ref }} V; the V-to-I's OTA and an nfet follower (drain on vdd) copy it onto the rail.
* pins: vdd vss, iref (reference current in), iout (output current in), d<i>/db<i> (bit i and its complement).
.subckt {{ s.cell }} {{ pins | join(" ") }}
Xvi vdd vss iref vin iout vbp {{ s.vtoi.cell }}
{% for j in range(s.n_copy) %}
Xcopy{{ j }} vr vbp vdd vdd {{ dev.bias_copy.model }} w={{ dev.bias_copy.w }} l={{ dev.bias_copy.l }}
{% endfor %}
{% for j in range(s.n_ref_units) %}
Xref{{ j }} {{ "vr" if j == 0 else "rr%d" % j }} {{ "vss" if j == s.n_ref_units - 1 else "rr%d" % (j + 1) }} vss {{ res }} l={{ unit_l }}
{% endfor %}
* buffer: OTA (vdd vss vbp inp inn out) drives the follower's gate; its inverting input senses the rail.
* The bleed (gate on vdd, triode) keeps the follower on at code 0; the MOS capacitor on the gate (inverted: the
* gate sits near 1.2 V) makes the gate the loop's dominant pole.
Xbuf vdd vss vbp vr rail gf {{ s.vtoi.ota_cell }}
Xfol vdd gf rail vss {{ dev.follower.model }} w={{ dev.follower.w }} l={{ dev.follower.l }}
{% for j in range(dev.bleed.series) %}
Xbleed{{ j }} {{ "rail" if j == 0 else "bl%d" % j }} vdd {{ "vss" if j == dev.bleed.series - 1 else "bl%d" % (j + 1) }} vss {{ dev.bleed.model }} w={{ dev.bleed.w }} l={{ dev.bleed.l }}
{% endfor %}
Xcc vss gf vss vss {{ dev.comp_cap.model }} w={{ dev.comp_cap.w }} l={{ dev.comp_cap.l }}
Xlad rail vss vin {% for i in range(s.bits) %}d{{ i }} {% endfor %}{% for i in range(s.bits) %}db{{ i }} {% endfor %}{{ ladder_cell }}
.ends {{ s.cell }}
{% endif %}
