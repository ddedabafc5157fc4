{#- The string DAC's tree-leakage bench (leakage.py): the whole DAC on the common bench's supplies, outputs and data
    bits (_dac_bench.j2; the vdd2 load on), one operating point a code at each temperature. `b`: the context of
    patap.netlist.render.bench_context; vin: the V-to-I's input node; taps: the node of tap k at index k (tap 0 is
    vss); results: the file it writes. -#}
{% import "_dac_bench.j2" as m %}
{{ m.header(b, "the transmission-gate tree's leakage: v(vin) - v(selected tap), every code") }}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.code_sources(b) }}
{{ m.instance(b) }}

.control
* {{ results }}: one line a code: temp_c temp_circuit code v_in v_tap v_top_tap diff (V). vin is a gate: no DC
* current flows in the tree but leakage, so diff = v(vin) - v(tap of the code) is the leakage's drop along the
* on-path; v_top_tap (tap {{ taps | length - 1 }}) gives the string's LSB.
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
{% for code in range(taps | length) %}
alter vcode dc = {{ code }}
op
let temp_c = $t
let temp_circuit = v(tmon)
let code = {{ code }}
let v_in = v({{ vin }})
let v_tap = v({{ taps[code] }})
let v_top_tap = v({{ taps[-1] }})
let diff = v_in - v_tap
wrdata {{ results }} temp_c temp_circuit code v_in v_tap v_top_tap diff
destroy all
{% endfor %}
end
.endc
.end
