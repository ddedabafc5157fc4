{#- The Monte-Carlo-free prediction of a DAC's mismatch (patap.simulate.mismatch): every mismatch element of the
kit's _mm section read at its nominal value and at +1 sigma, then the 2^N-code sweep on the vdd2 load as it is and
with each swept element alone at +1 sigma, at each temperature; the block's quiet elements (Block.quiet_mismatch)
are swept as one group, all at +1 sigma, then at +1 and -1 sigma in turn. b.elements: [{vector, quiet}] in their
order (every element's value is read). -#}
{% import "_dac_bench.j2" as m %}
{% macro sweep(b, element) %}
dc vcode 0 {{ 2 ** b.bits - 1 }} 1
let code = v(code)
let temp_c = 0 * code + $t
let temp_circuit = v(tmon)
let element = 0 * code + {{ element }}
let iout = i(vmo)
wrdata {{ b.results }} temp_c temp_circuit element code iout
destroy all
{% endmacro %}
{{ m.header(b, b.elements | length ~ " mismatch elements, each moved +1 sigma alone, all " ~ (2 ** b.bits) ~ " codes on the vdd2 load at " ~ b.temps | join(", ") ~ " C") }}
* Every AGAUSS(nom, var, sig) of the kit's mismatch returns nom + mm_sigmas * var / sig: at mm_sigmas = 0 the
* nominal die, at 1 every element at +1 sigma (deterministic; the kit's mismatch is one AGAUSS per element)
.param mm_sigmas=0
.func agauss(nom,var,sig) {nom+mm_sigmas*var/sig}
{{ m.supplies(b) }}
{{ m.outputs(b) }}
{{ m.code_sources(b) }}
{{ m.instance(b) }}

.control
* {{ b.values_results }}: element_index nominal up (each element's value on the nominal die and at +1 sigma);
* {{ b.results }}: temp_c temp_circuit element code iout (element -1: the nominal sweep; element k: element k alone
* at its +1 sigma value; -2: the quiet group all at +1 sigma; -3: the quiet group at +1 and -1 sigma in turn, in
* its order). The values live in the const plot, which survives every
* analysis and `destroy all`; each is created there before the first analysis (a `let` of a name the const plot
* holds writes there, whatever the current plot: the values' index is element_index, the sweeps' element).
set wr_singlescale
set wr_vecnames
set appendwrite
{% for e in b.elements %}
let nom{{ loop.index0 }} = 0
let up{{ loop.index0 }} = 0
{% if e.quiet %}
let dn{{ loop.index0 }} = 0
{% endif %}
{% endfor %}
op
{% for e in b.elements %}
let const.nom{{ loop.index0 }} = {{ e.vector }}
{% endfor %}
alterparam mm_sigmas=1
reset
op
{% for e in b.elements %}
let const.up{{ loop.index0 }} = {{ e.vector }}
{% if e.quiet %}
let const.dn{{ loop.index0 }} = 2 * const.nom{{ loop.index0 }} - const.up{{ loop.index0 }}
{% endif %}
{% endfor %}
* back to the nominal die: `reset` re-evaluates every parameter (and puts the temperature to 27 C, set below)
alterparam mm_sigmas=0
reset
destroy all
setplot const
{% for e in b.elements %}
let element_index = {{ loop.index0 }}
let nominal = nom{{ loop.index0 }}
let up = up{{ loop.index0 }}
wrdata {{ b.values_results }} element_index nominal up
{% endfor %}
{{ m.use_bench(b, "vdd2") }}
foreach t {{ b.temps | join(" ") }}
set temp = $t
{{ sweep(b, -1) }}
{% for e in b.elements if not e.quiet %}
alter {{ e.vector }} = const.up{{ e.index }}
{{ sweep(b, e.index) }}
alter {{ e.vector }} = const.nom{{ e.index }}
{% endfor %}
{% set quiet = b.elements | selectattr("quiet") | list %}
{% if quiet %}
{% for e in quiet %}
alter {{ e.vector }} = const.up{{ e.index }}
{% endfor %}
{{ sweep(b, -2) }}
{% for e in quiet %}
alter {{ e.vector }} = const.{{ "up" if loop.index0 % 2 == 0 else "dn" }}{{ e.index }}
{% endfor %}
{{ sweep(b, -3) }}
{% for e in quiet %}
alter {{ e.vector }} = const.nom{{ e.index }}
{% endfor %}
{% endif %}
end
.endc
.end
