{#- Output compliance at full scale, the spec's definition (spec [bench] compliance_*), one text for every bench
(the DACs' and the V-to-I's). Two DC sweeps of the source holding the output, the second one `window` volts
below the first: v_compliance (the spec row) is the lowest voltage at which the current is within `tolerance` of
the current one window higher; v_drop_high and v_drop_low are where the current falls `tolerance` below its value
at the bench voltage, in the upper and the lower sweep. -1 where a crossing is not found (never a current source
below the bench voltage; never fallen by `tolerance` in that sweep).
    source   the voltage source holding the output
    current  the current the cell sinks, as a vector expression over the sweep (e.g. i(vmo), -i(vout))
    vout     the bench voltage; c: {tolerance, window, step}; one line a call to `results` -#}
{% macro sweeps(source, current, vout, c, results, temp_expr) %}
dc {{ source }} {{ c.window }} {{ vout }} {{ c.step }}
let i_high = {{ current }}
let i_drop = {{ 1 - c.tolerance }} * i_high[length(i_high) - 1]
set i_drop_value = "$&i_drop"
let v_drop_high = -1
meas dc v_drop_high when i_high=$i_drop_value cross=last
set high_plot = $curplot
dc {{ source }} 0 {{ "%.6g" % (vout - c.window) }} {{ c.step }}
let i_low = {{ current }}
let ratio = i_low / {$high_plot}.i_high
let v_at_ratio = -1
meas dc v_at_ratio when ratio={{ 1 - c.tolerance }} cross=last
let v_drop_low = -1
meas dc v_drop_low when i_low=$i_drop_value cross=last
set low_plot = $curplot
* one line per temperature: the numbers go to a plot of their own (a dc plot would repeat them per sweep point)
setplot new
let temp_c = {{ temp_expr }}
let v_compliance = {$low_plot}.v_at_ratio
let v_drop_high = {$high_plot}.v_drop_high
let v_drop_low = {$low_plot}.v_drop_low
let i_at_bench = {$high_plot}.i_high[length({$high_plot}.i_high) - 1]
let i_at_zero = {$low_plot}.i_low[0]
wrdata {{ results }} temp_c v_compliance v_drop_high v_drop_low i_at_bench i_at_zero
destroy all
{% endmacro %}
