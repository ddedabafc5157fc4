* {{ cell }}: {{ bits }}-bit binary current-steering DAC, self-cascode nfet_01v8 units (patap schematic, LVS reference)
* unit current {{ "%.4g" % unit_current }} A; cs {{ dev.cs.w }}/{{ dev.cs.l }}, cas {{ dev.cas.w }}/{{ dev.cas.l }}, switch {{ dev.sw.w }}/{{ dev.sw.l }} um
* pins: vss, iref (reference current in; the reference unit is diode-connected), iout/ioutn (current out),
* d<i>/db<i> (bit i and its complement, rail to rail). No vdd: the array takes no current from the supply (the
* common interface has vdd only where a DAC draws from it). Body of every device is vss (the p+ guard ring).
.subckt {{ cell }} {{ pins | join(" ") }}
* reference unit: gate and cascode drain tied to iref
Xref_cs ref_mid iref vss vss {{ dev.cs.model }} w={{ dev.cs.w }} l={{ dev.cs.l }}
Xref_cas iref iref ref_mid vss {{ dev.cas.model }} w={{ dev.cas.w }} l={{ dev.cas.l }}
* its switch pair is drawn for an identical neighbourhood and held off: every terminal on vss
Xref_swp vss vss vss vss {{ dev.sw.model }} w={{ dev.sw.w }} l={{ dev.sw.l }}
Xref_swn vss vss vss vss {{ dev.sw.model }} w={{ dev.sw.w }} l={{ dev.sw.l }}
{% for u in units if u.bit is not none %}
* unit {{ u.name }} (bit {{ u.bit }}, slot {{ u.slot }})
X{{ u.name }}_cs {{ u.name }}_mid iref vss vss {{ dev.cs.model }} w={{ dev.cs.w }} l={{ dev.cs.l }}
X{{ u.name }}_cas {{ u.name }}_x iref {{ u.name }}_mid vss {{ dev.cas.model }} w={{ dev.cas.w }} l={{ dev.cas.l }}
X{{ u.name }}_swp iout d{{ u.bit }} {{ u.name }}_x vss {{ dev.sw.model }} w={{ dev.sw.w }} l={{ dev.sw.l }}
X{{ u.name }}_swn ioutn db{{ u.bit }} {{ u.name }}_x vss {{ dev.sw.model }} w={{ dev.sw.w }} l={{ dev.sw.l }}
{% endfor %}
{% for j in range(n_dummy) %}
* dummy {{ j }}: every terminal on vss
Xdum{{ j }}_cs vss vss vss vss {{ dev.cs.model }} w={{ dev.cs.w }} l={{ dev.cs.l }}
Xdum{{ j }}_cas vss vss vss vss {{ dev.cas.model }} w={{ dev.cas.w }} l={{ dev.cas.l }}
Xdum{{ j }}_swp vss vss vss vss {{ dev.sw.model }} w={{ dev.sw.w }} l={{ dev.sw.l }}
Xdum{{ j }}_swn vss vss vss vss {{ dev.sw.model }} w={{ dev.sw.w }} l={{ dev.sw.l }}
{% endfor %}
.ends {{ cell }}
