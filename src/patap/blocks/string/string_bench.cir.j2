* string and tree alone, {{ corner }} (.lib section {{ section }}, vdd {{ vdd }} V): an ideal {{ i_string }} A
* into the top, the gates driven rail to rail; vin is open (the V-to-I's input is a gate). Also devices alone:
* a segment, and one transmission gate with 5 mV across it at the full-scale input voltage.
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ model_lib }} {{ section }}
{{ core_netlist }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Itop vdd top {{ i_string }}
{% for i in range(bits) %}
Vd{{ i }} d{{ i }} 0 0
Vdb{{ i }} db{{ i }} 0 {{ vdd }}
{% endfor %}
Xcore vdd vss top vin {% for i in range(bits) %}d{{ i }} {% endfor %}{% for i in range(bits) %}db{{ i }} {% endfor %}{{ core_cell }}
* devices alone
Vrs rs 0 1
Xrs rs 0 0 {{ res }} l={{ seg_l }}
Vtg_s tg_s 0 {{ v_signal }}
Vtg_d tg_d tg_s 0.005
Xtgn tg_d vdd tg_s 0 {{ tg_n.model }} w={{ tg_n.w }} l={{ tg_n.l }}
Xtgp tg_d 0 tg_s vdd {{ tg_p.model }} w={{ tg_p.w }} l={{ tg_p.l }}

.control
* string.txt: temp_c code vin v_tap (the selected tap itself); devices.txt: temp_c r_seg ron_tg v_top (ohm, V)
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ temps | join(" ") }}
set temp = $t
op
let temp_c = $t
let r_seg = 1 / (-i(vrs))
let ron_tg = 0.005 / (-i(vtg_d))
let v_top = v(top)
wrdata devices.txt temp_c r_seg ron_tg v_top
destroy all
{% for code in range(2 ** bits) %}
{% for i in range(bits) %}
alter vd{{ i }} dc = {{ vdd if bit(code, i) else 0 }}
alter vdb{{ i }} dc = {{ 0 if bit(code, i) else vdd }}
{% endfor %}
op
let temp_c = $t
let code = {{ code }}
let vin = v(vin)
let v_tap = {{ "0" if code == 0 else "v(xcore.t%d)" % code }}
wrdata string.txt temp_c code vin v_tap
destroy all
{% endfor %}
end
.endc
.end
