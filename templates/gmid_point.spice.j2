* gm/ID table check: one {{ model }} finger, W={{ w }} L={{ l }}, {{ corner }} at {{ temp }} C
{#- The source is held at ground and the other terminals follow with the device's own sign, so one deck
    serves both types. The tolerances are tightened because the check compares figures to 1%. #}
.lib "{{ library }}" {{ corner }}
.temp {{ temp }}
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

XM1 d g 0 b sky130_fd_pr__{{ model }} W={{ w }} L={{ l }} m=1 mult=1
VD d 0 0
VG g 0 0
VB b 0 0

.control
{%- for point in points %}

* point {{ loop.index0 }}
alter VD dc = {{ sign * point.vds }}
alter VG dc = {{ sign * point.vgs }}
alter VB dc = {{ -sign * point.vsb }}
op
let id_{{ loop.index0 }} = {{ -sign }} * i(VD)
let gm_{{ loop.index0 }} = @m.xm1.msky130_fd_pr__{{ model }}[gm]
print id_{{ loop.index0 }} gm_{{ loop.index0 }} >> point.txt
{%- endfor %}
.endc

.end
