* r2r ladder alone, {{ corner }} (.lib section {{ section }}, vdd {{ vdd }} V): an ideal rail at {{ v_ref }} V,
* the switches driven rail to rail; vin is open (the V-to-I's input is a gate). Also the ladder's devices alone:
* a unit resistor, a one-unit 2R, a 5 um one, each switch with 5 mV across it at its own source voltage, and the bleed.
* Run through the ng_script beside this deck (it sets ngbehavior=hsa before the netlist is parsed).
.lib {{ model_lib }} {{ section }}
{{ ladder_netlist }}
Vdd vdd 0 {{ vdd }}
Vrail rail 0 {{ v_ref }}
Vss vss 0 0
{% for i in range(bits) %}
Vd{{ i }} d{{ i }} 0 0
Vdb{{ i }} db{{ i }} 0 {{ vdd }}
{% endfor %}
Xlad rail vss vin {% for i in range(bits) %}d{{ i }} {% endfor %}{% for i in range(bits) %}db{{ i }} {% endfor %}{{ ladder_cell }}
* devices alone
Vru ru 0 1
Xru ru 0 0 {{ res }} l={{ unit_l }}
Vr2 r2 0 1
Xr2 r2 0 0 {{ res }} l={{ two_r_l }}
Vr5 r5 0 1
Xr5 r5 0 0 {{ res }} l=5
Vsr_s sr_s 0 {{ v_ref }}
Vsr_d sr_d sr_s 0.005
Xsr sr_d vdd sr_s 0 {{ sw_ref.model }} w={{ sw_ref.w }} l={{ sw_ref.l }}
Vsg_d sg_d 0 0.005
Xsg sg_d vdd 0 0 {{ sw_gnd.model }} w={{ sw_gnd.w }} l={{ sw_gnd.l }}
* the rail buffer's bleed alone, its drain on the rail voltage
Vbl bl 0 {{ v_ref }}
{% for j in range(bleed.series) %}
Xbl{{ j }} {{ "bl" if j == 0 else "bl%d" % j }} vdd {{ "0" if j == bleed.series - 1 else "bl%d" % (j + 1) }} 0 {{ bleed.model }} w={{ bleed.w }} l={{ bleed.l }}
{% endfor %}

.control
* ladder.txt: temp_c code vin i_rail; devices.txt: temp_c r_unit r_two_r r_5um ron_ref ron_gnd (ohm) i_bleed (A)
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t {{ temps | join(" ") }}
set temp = $t
op
let temp_c = $t
let r_unit = 1 / (-i(vru))
let r_two_r = 1 / (-i(vr2))
let r_5um = 1 / (-i(vr5))
let ron_ref = 0.005 / (-i(vsr_d))
let ron_gnd = 0.005 / (-i(vsg_d))
let i_bleed = -i(vbl)
wrdata devices.txt temp_c r_unit r_two_r r_5um ron_ref ron_gnd i_bleed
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
let i_rail = -i(vrail)
wrdata ladder.txt temp_c code vin i_rail
destroy all
{% endfor %}
end
.endc
.end
