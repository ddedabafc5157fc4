{#- Shared parts of the kit characterisation benches (patap.characterise). -#}
{% macro header(b, what) %}
* patap kit characterisation: {{ what }}
* .lib section {{ b.section }}, vdd {{ b.vdd }} V, temperatures {{ b.temps | join(" ") }} C
* Run through the ng_script beside this deck (ngbehavior=hsa before parsing; setseed fixes the mismatch draws:
* every instance draws its own mismatch once, when the deck is parsed, and keeps it at every temperature).
.lib {{ b.model_lib }} {{ b.section }}
* KLU: the default sparse solver takes minutes on thousands of copies sharing one bias node, KLU about a second
.option klu
* .save lines keep only the vectors the control block reads: in a plot of every node of thousands of copies each
* look-up is slow (wrdata of 400 currents took 35 s instead of 0.04 s).
{% endmacro %}

{#- Control-block preamble: the version line for the record; wrdata appends, one header line per append. -#}
{% macro control_start() %}
.control
version -s
set wr_singlescale
set wr_vecnames
set appendwrite
{% endmacro %}

{#- Operating point at one temperature. `set temp` only, never `reset`/`mc_source`: those redraw the mismatch and
put the temperature back to 27 C. -#}
{% macro op_at(t) %}
set temp = {{ t }}
op
let temp_c = {{ t }}
{% endmacro %}

{#- Gather the per-copy quantities `vectors` (one name each) into one vector and append it to `results` as rows
copy, temp_c, <group_name>, <column>. wrdata needs vectors of one length, so the rows are written from a new plot
whose scale is the copy index. -#}
{% macro write_copies(results, vectors, group_name, group, column) %}
let copy_values = vector({{ vectors | length }})
{% for v in vectors %}
let copy_values[{{ loop.index0 }}] = {{ v }}
{% endfor %}
set op_plot = $curplot
setplot new
let copy = vector({{ vectors | length }})
setscale copy
let temp_c = copy * 0 + {$op_plot}.temp_c
let {{ group_name }} = copy * 0 + {{ group }}
let {{ column }} = {$op_plot}.copy_values
wrdata {{ results }} temp_c {{ group_name }} {{ column }}
destroy $curplot
setplot $op_plot
{% endmacro %}
