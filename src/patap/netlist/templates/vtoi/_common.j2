{#- Shared parts of the V-to-I benches. `b` is the context of patap.blocks.vtoi.bench.context(). -#}
{% macro header(b, what) %}
* V-to-I {{ b.cell }} ({{ b.view }}, {{ b.netlist_path }}): {{ what }}
* corner {{ b.corner }}: .lib section {{ b.section }}, vdd {{ b.vdd }} V, {{ b.temps | join(", ") }} C.
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ b.model_lib }} {{ b.section }}
{% if b.solver == "klu" %}
* KLU: the solver the DAC benches measured fastest on R-C netlists
.option klu
* KLU's relative pivot threshold, raised from its 1e-3 (render.KLU_PIVREL says why)
.option pivrel={{ klu_pivrel }}
{% endif %}
.include {{ b.netlist_path }}
{% if b.loop_netlist %}
* the loop-gain bench's copy of the cell: the same netlist with the output nfet's gate split off (see bench.py)
{{ b.loop_netlist }}
{% endif %}
* the circuit's own temperature, written beside every result (checks that `set temp` took after each redraw)
Btemp tmon 0 V = temper
{% endmacro %}

{#- One cell under test: iref from vdd into its pin; its vdd through a meter (i(vmdd<s>): what the cell takes
    from vdd besides iref); its output held at vout (VDD/2, the DAC bench's voltage) by Vout<s>, whose -i() is the
    current the cell sinks. The input vin is shared: a gate draws no current. The instance connects by pin name
    (b.nodes maps the subcircuit's pins, in its own order, to bench nodes with suffix <s>). -#}
{% macro cell(b, s, xname, nodes, cellname) %}
Vmdd{{ s }} vdd vdd_cell{{ s }} 0
Iref{{ s }} vdd iref{{ s }} {{ b.iref }}
Vout{{ s }} iout{{ s }} 0 {{ b.vout }}
{{ xname }} {{ nodes | join(" ") }} {{ cellname }}
{% endmacro %}
