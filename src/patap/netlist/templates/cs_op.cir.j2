{% import "_cs_bench.j2" as m %}
{{ m.header(b, "full-scale operating point, an independent check of the sweep bench") }}
{{ m.supplies(b) }}
* Ammeters differ from the sweep bench: each output is held by a source through a 0 V meter whose positive
* current is the current flowing INTO the DAC pin, so the output current needs no sign change; the supply
* path gives a second, KCL figure: i(vss) - iref - i(vmn).
Vhp hp 0 {{ b.vout }}
Vmp hp ioutp 0
Vhn hn 0 {{ b.vout }}
Vmn hn ioutn 0
{{ m.data_sources(b, 2 ** b.bits - 1) }}
{{ m.instance(b) }}

.control
* one line per temperature in {{ b.results }}: temp_c iout_p_meter iout_p_kcl iout_n i_supply
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ b.temps | join(" ") }}
set temp = $t
op
let temp_c = $t
let iout_p_meter = i(vmp)
let iout_p_kcl = i(vss) - {{ b.iref }} - i(vmn)
let iout_n = i(vmn)
let i_supply = i(vss)
wrdata {{ b.results }} temp_c iout_p_meter iout_p_kcl iout_n i_supply
destroy all
end
.endc
.end
