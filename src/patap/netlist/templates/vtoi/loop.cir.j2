{% import "vtoi/_common.j2" as c %}
{{ c.header(b, "loop gain at code 1 and at full scale, at each temperature (the cell's loop copy)") }}
Vdd vdd 0 {{ b.vdd }}
Vss vss 0 0
Vin vin 0 0
* The loop copy (same devices, gate net split into gate_drive and gate): Vprobe joins them, 0 V at DC, so its
* operating point is the cell's own. Vprobe injects a series voltage, Iprobe a current into gate_drive;
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(gate_drive)/v(gate), Ti = i(into gate_drive's side)/i(into gate)
* (Middlebrook's general loop-gain method: exact whatever the two sides' impedances). A deck of its own: the
* other benches run the cell alone, without the probe's copy beside it (half the matrix to solve).
{{ c.cell(b, "_l", "Xlp", b.loop_nodes, b.loop_cell) }}
Vprobe gate gate_drive dc 0 ac 0
Iprobe 0 gate_drive dc 0 ac 0

.control
* {{ b.files.loop }}: temp_c code loop_gain_dc phase_dc_deg unity_gain_hz phase_margin_deg (unity_gain_hz -1: no
* crossing; phase_dc_deg: the loop's phase at f_start, 0 for negative feedback)
* {{ b.files.bode }}: temp_c code f_hz gain phase_deg, one line a frequency of the Bode curve
set wr_singlescale
set wr_vecnames
set appendwrite
{% for t in b.temps %}
set temp = {{ t }}
{% for code, vin in b.loop_codes %}
alter vin dc = {{ vin }}
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec {{ b.points_per_decade }} {{ b.f_start }} {{ b.f_stop }}
set plot_v = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec {{ b.points_per_decade }} {{ b.f_start }} {{ b.f_stop }}
let tv = -{$plot_v}.gate_drive / {$plot_v}.gate
let i_gate = -vprobe#branch
let ti = (1 - i_gate) / i_gate
let t = (tv * ti - 1) / (tv + ti + 2)
let t_mag = mag(t)
let t_deg = 180 / pi * cph(t)
let f_unity = -1
meas ac f_unity when t_mag=1 fall=1
let deg_unity = 0
meas ac deg_unity find t_deg at=f_unity
set plot_i = $curplot
setplot new
let temp_c = {{ t }}
let code = {{ code }}
let loop_gain_dc = {$plot_i}.t_mag[0]
let phase_dc_deg = {$plot_i}.t_deg[0]
let unity_gain_hz = {$plot_i}.f_unity
let phase_margin_deg = 180 + {$plot_i}.deg_unity
wrdata {{ b.files.loop }} temp_c code loop_gain_dc phase_dc_deg unity_gain_hz phase_margin_deg
* the Bode curve the datasheet plots: |T| and its phase at the sweep's own points b.bode_points (its indices at
* fixed log-spaced frequencies: the values the sweep computed, not interpolated; meas would keep 7 digits)
{% for i in b.bode_points %}
let f_hz = real({$plot_i}.frequency[{{ i }}])
let gain = {$plot_i}.t_mag[{{ i }}]
let phase_deg = {$plot_i}.t_deg[{{ i }}]
wrdata {{ b.files.bode }} temp_c code f_hz gain phase_deg
{% endfor %}
destroy all
alter vprobe acmag = 0
alter iprobe acmag = 0
{% endfor %}
{% endfor %}
.endc
.end
