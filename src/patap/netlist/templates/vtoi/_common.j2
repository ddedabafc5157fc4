{#- Shared parts of the V-to-I benches. `b` is the context of patap.blocks.vtoi.bench.context(). -#}
{% macro header(b, what) %}
* V-to-I {{ b.cell }} (schematic): {{ what }}
* {{ b.pvt }}: .lib section {{ b.section }}, vdd {{ b.vdd }} V, {{ b.temp }} C.
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ b.model_lib }} {{ b.section }}
{{ b.netlist }}
{% endmacro %}

{#- One cell under test: iref from vdd into its pin; its vdd through a meter (i(vmdd<s>): what the cell takes
    from vdd besides iref); its output held at vout (the tap mirror's input) by Vout<s>, whose -i() is the current
    the cell sinks. The input vin is shared: a gate draws no current. -#}
{% macro supplies(b, s="") %}
Vmdd{{ s }} vdd vdd_cell{{ s }} 0
Iref{{ s }} vdd iref{{ s }} {{ b.iref }}
Vout{{ s }} iout{{ s }} 0 {{ b.vout }}
{% endmacro %}
