{#- docs/compare.md and what `patap compare` prints: r = patap.report.compare.report(). -#}
{% set cols = r.columns %}
# The three rivals side by side

Written by `patap compare` from each rival's committed full sign-off (docs/signoff/<rival>.json); every figure below
is one of those files' figures (the sign-off's command and commit head each column). Generated: do not edit.

## The choice

{% if r.choice.winner %}
**Winner: {{ r.choice.winner }}.** {{ r.choice.why }}.
{% else %}
**No winner.** {{ r.choice.why }}.
{% endif %}

{% for c in cols %}
{% set s = r.choice.stops[c.name] %}
- {{ c.name }}: {% if s %}stopped by {{ s | join("; ") }}{% else %}meets every binding and derived row, signed off clean{% endif %}

{% endfor %}

## Figures

Worst values over the 9 PVT points (tt 1.8 V, ss 1.62 V, ff 1.98 V at -40, 27 and 125 C) and mismatch: the schematic's
Monte Carlo is 40 samples a point on both loads (VDD/2 and the tap's input); the R-C netlists' is each corner's own
short Monte Carlo on the VDD/2 load beside the nominal sweeps on both loads.

| | {% for c in cols %}{{ c.name }} | {% endfor %}

|---|{% for c in cols %}---|{% endfor %}

| signed off | {% for c in cols %}{% if c.signed_off %}`{{ c.command }}` at {{ (c.commit or "unknown")[:7] }}, {{ c.date }}: {{ "passed" if c.passed else "FAILED (" ~ (c.misses | length) ~ " misses)" }}{% else %}no: {{ c.why }}{% endif %} | {% endfor %}

{% macro cell(c, body) %}{% if c.signed_off %}{{ body }}{% else %}-{% endif %}{% endmacro %}
| drawn area (um2) | {% for c in cols %}{{ cell(c, "**" ~ (c.area_um2 | um2) ~ "**" if c.signed_off else "") }} | {% endfor %}

{% for part in ["devices", "resistors", "wiring", "ring"] %}
| - {{ part }} (um2) | {% for c in cols %}{{ cell(c, c.area_split_um2[part] | um2 if c.signed_off else "") }} | {% endfor %}

{% endfor %}
| supply current at full scale, worst (uA) | {% for c in cols %}{{ cell(c, c.supply_current.value | ua if c.signed_off else "") }} | {% endfor %}

| full scale, least (uA) | {% for c in cols %}{{ cell(c, c.full_scale.min.value | ua if c.signed_off else "") }} | {% endfor %}

| full scale, greatest (uA) | {% for c in cols %}{{ cell(c, c.full_scale.max.value | ua if c.signed_off else "") }} | {% endfor %}

| worst INL, schematic (LSB) | {% for c in cols %}{{ cell(c, c.inl_schematic.value | lsb if c.signed_off else "") }} | {% endfor %}

| worst INL, R-C netlists (LSB) | {% for c in cols %}{{ cell(c, c.inl_extracted.value | lsb if c.signed_off else "") }} | {% endfor %}

| worst DNL, schematic (LSB) | {% for c in cols %}{{ cell(c, c.dnl_schematic.value | lsb if c.signed_off else "") }} | {% endfor %}

| worst DNL, R-C netlists (LSB) | {% for c in cols %}{{ cell(c, c.dnl_extracted.value | lsb if c.signed_off else "") }} | {% endfor %}

| major-carry DNL sigma, worst (LSB) | {% for c in cols %}{{ cell(c, c.sigma_major_carry.value | lsb if c.signed_off else "") }} | {% endfor %}

| the same, predicted without Monte Carlo, worst (LSB) | {% for c in cols %}{{ cell(c, c.sigma_major_carry_predicted.value | lsb if c.signed_off else "") }} | {% endfor %}

{% macro held(p) %}{% if p.worst_error %}{{ p.worst_error.ratio | ratio }} ({{ p.worst_error.point }} {{ p.worst_error.carry }}); {{ p.pooled_ratio.values() | map("ratio") | join(", ") }}{% else %}not measured{% endif %}{% endmacro %}
| prediction / 40-sample Monte Carlo: worst, and pooled over the 9 points at 7->8, 15->16 | {% for c in cols %}{{ cell(c, held(c.sigma_major_carry_predicted) if c.signed_off else "") }} | {% endfor %}

| output compliance, worst (V) | {% for c in cols %}{{ cell(c, c.output_compliance.value | fmt if c.signed_off else "") }} | {% endfor %}

| devices (schematic, own cells expanded) | {% for c in cols %}{{ cell(c, ((c.device_count | string) ~ " (" ~ (c.devices.items() | map("join", ": ") | join(", ")) ~ ")" if c.device_count is not none else "not recorded") if c.signed_off else "") }} | {% endfor %}

| DRC errors, KLayout / Magic | {% for c in cols %}{{ cell(c, (c.drc.klayout | string) ~ " / " ~ (c.drc.magic | string) if c.signed_off else "") }} | {% endfor %}

| LVS | {% for c in cols %}{{ cell(c, ("unique match" if c.lvs.unique_match else "NO UNIQUE MATCH") ~ (", pin order wrong" if c.lvs.pin_order_problems else "") if c.signed_off else "") }} | {% endfor %}


## Pictures

{% if cols | selectattr("signed_off") | list %}
![the drawn area of each rival, split into its parts]({{ area_picture }})

Each part as the sign-off measured it on the drawn layout: devices (diffusion inside the ring), resistors (resistor
poly), wiring (the rest inside the ring: routing, straps, spacing), ring (the guard ring and all outside it).

{% for c in cols if c.signed_off %}
- {{ c.name }}, {{ c.area_um2 | um2 }} um2 (from its datasheet, `patap datasheet {{ c.name }}`):

  ![the layout of {{ c.name }}]({{ layout_picture.format(name=c.name) }})

{% endfor %}
{% else %}
No rival is signed off: nothing to draw.

{% endif %}
## Where each worst value is

{% for c in cols %}
{% if c.signed_off %}
- **{{ c.name }}**: supply {{ c.supply_current.where }}; full scale least at {{ c.full_scale.min.where }}, greatest at {{ c.full_scale.max.where }}; INL schematic {{ c.inl_schematic.where }} ({{ c.inl_schematic.points }} points, {{ c.inl_schematic.samples }} samples), R-C {{ c.inl_extracted.where }} ({{ c.inl_extracted.points }} points, {{ c.inl_extracted.samples }} samples); DNL schematic {{ c.dnl_schematic.where }}, R-C {{ c.dnl_extracted.where }}.
{% else %}
- **{{ c.name }}**: not signed off ({{ c.why }}).
{% endif %}
{% endfor %}

## Every row's margin

Margin: how far the worst value stands inside its limit, as a fraction of the limit (negative: outside).

| row | kind | limit | {% for c in cols %}{{ c.name }} | {% endfor %}

|---|---|---|{% for c in cols %}---|{% endfor %}

{% for row in r.rows %}
| {{ row.id }} | {{ row.kind }} | {{ row.limit }} | {% for c in cols %}{% if c.signed_off and row.id in c.rows %}{% set x = c.rows[row.id] %}{{ x.worst | fmt }} ({{ x.margin | margin }}, {{ x.status }}){% elif c.signed_off %}does not apply{% else %}-{% endif %} | {% endfor %}

{% endfor %}
