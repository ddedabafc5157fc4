{% import "_dac_bench.j2" as m %}
{{ m.header(b, "full-scale operating point, an independent check of the sweep bench") }}
{{ m.supplies(b) }}
* Ammeters differ from the sweep bench: each output is held by a source through a 0 V meter whose positive
* current is the current flowing INTO the DAC pin, so the output current needs no sign change; the supply
* path gives a second, KCL figure: i(vss) - iref - i(vmdd) - i(vmn).
Vhp hp 0 {{ b.vout }}
Vmp hp iout 0
{% if b.steers %}
Vhn hn 0 {{ b.vout }}
Vmn hn ioutn 0
{% endif %}
{{ m.data_sources(b, 2 ** b.bits - 1) }}
{{ m.instance(b) }}

.control
* one line per temperature in {{ b.results }}: temp_c iout_meter iout_kcl ioutn i_supply i_vdd
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
op
let temp_c = $t
let iout_meter = i(vmp)
let ioutn = {{ "i(vmn)" if b.steers else "0" }}
let iout_kcl = i(vss) - {{ b.iref }} - i(vmdd) - ioutn
let i_supply = i(vss)
let i_vdd = i(vmdd)
wrdata {{ b.results }} temp_c iout_meter iout_kcl ioutn i_supply i_vdd
destroy all
end
.endc
.end
