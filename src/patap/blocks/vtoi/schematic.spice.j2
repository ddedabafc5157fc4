{#- The V-to-I: its OTA subcircuit and the V-to-I cell (patap schematic, LVS reference).
    s: the sizing. loop_break: instead, the loop-gain bench's copy of the V-to-I cell alone, <cell>_loop, to be
    appended to the schematic: the same devices, but the OTA's output (`gate_drive`) and the net it drives (`gate`:
    the output nfet's gate and the MOS capacitor) are two more pins, which the bench joins through its probe.
    cell_pins, ota_pins: the two cells' pins in order, the lists parents instance them by (Block.interfaces). -#}
{% set d = s.devices %}
{% macro fet(name, drain, gate, source, body, dev) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ dev.model }} w={{ dev.w }} l={{ dev.l }}
{%- if dev.m > 1 %} m={{ dev.m }} mult={{ dev.m }}{% endif %}
{%- endmacro %}
{% set drive = "gate_drive" if loop_break else "gate" %}
{% set cell = s.cell ~ "_loop" if loop_break else s.cell %}
{% if not loop_break %}
* {{ s.ota_cell }}: one-stage OTA of the V-to-I: pfet_01v8 pair (bodies on vdd), nfet_01v8 mirror load, pfet tail
* at vbp ({{ "%.3g" % (s.bias.unit_current * d.ota_tail.m) }} A). pins: {{ ota_pins | join(" ") }}.
* m=N mult=N: N parallel fingers whose mismatch is drawn once for their total area.
.subckt {{ s.ota_cell }} {{ ota_pins | join(" ") }}
{{ fet("tail", "tail", "vbp", "vdd", "vdd", d.ota_tail) }}
{{ fet("inp", "d1", "inp", "tail", "vdd", d.ota_in) }}
{{ fet("inn", "out", "inn", "tail", "vdd", d.ota_in) }}
{{ fet("ld", "d1", "d1", "vss", "vss", d.ota_load) }}
{{ fet("lo", "out", "d1", "vss", "vss", d.ota_load) }}
.ends {{ s.ota_cell }}
{% endif %}

* {{ cell }}: V-to-I{{ " (loop-gain bench copy)" if loop_break }}, iout = v(vin) / R_vi
* R_vi = {{ d.r_vi.m }} x {{ d.r_vi.model }} l={{ d.r_vi.l }} in parallel ({{ "%.0f" % s.r_vi_ohm }} ohm at tt/27 C);
* full scale {{ "%.3g" % s.full_scale_current }} A at v(vin) = {{ s.v_fs }} V.
* pins: vdd vss; iref (reference current into the pin, sunk by the nfet diode); vin (pfet gate); iout (the output
* nfet's drain: the current sunk from the tap); vbp (the pfet diode's gate, for the host's pfet current sources).
* The OTA drives the output nfet's gate (net gate, loaded by the MOS capacitor cc); x is its source and R_vi's top.
.subckt {{ cell }} {{ cell_pins | join(" ") }}
{{ fet("nref", "iref", "iref", "vss", "vss", d.bias_n_diode) }}
{{ fet("nmir", "vbp", "iref", "vss", "vss", d.bias_n_mirror) }}
{{ fet("pdio", "vbp", "vbp", "vdd", "vdd", d.bias_p_diode) }}
Xota vdd vss vbp vin x {{ drive }} {{ s.ota_cell }}
{{ fet("out", "iout", "gate", "x", "vss", d.out) }}
{% for name in d.r_vi.instances %}
X{{ name }} x vss vss {{ d.r_vi.model }} l={{ d.r_vi.l }}
{% endfor %}
{% for name in d.r_vi_dummy.instances %}
X{{ name }} vss vss vss {{ d.r_vi_dummy.model }} l={{ d.r_vi_dummy.l }}
{% endfor %}
{{ fet("cc", "vss", "gate", "vss", "vss", d.comp_cap) }}
.ends {{ cell }}
