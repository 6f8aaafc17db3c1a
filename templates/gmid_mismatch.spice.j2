* gm/ID table check: threshold mismatch of {{ samples }} {{ model }} pairs, W={{ w }} L={{ l }} nf={{ nf }}, seed {{ seed }}
{#- Every pair is a separate instance in one circuit, because the kit draws its mismatch once per instance
    while the netlist is parsed. That gives all samples from one model load and one operating point.
    The kit's _mm library sections set MC_MM_SWITCH, which switches those draws on. #}
.option seed={{ seed }}
.lib "{{ library }}" {{ corner }}_mm
.temp {{ temp }}

VSUPPLY supply 0 {{ vdd }}
{%- set rail = "supply" if sign < 0 else "0" %}
{%- for index in range(samples) %}
{%- for side in ("a", "b") %}
X{{ side }}{{ index }} {{ side }}{{ index }} {{ side }}{{ index }} {{ rail }} {{ rail }} sky130_fd_pr__{{ model }} W={{ w }} L={{ l }} m={{ nf }} mult={{ nf }}
{%- if sign > 0 %}
I{{ side }}{{ index }} supply {{ side }}{{ index }} {{ current }}
{%- else %}
I{{ side }}{{ index }} {{ side }}{{ index }} 0 {{ current }}
{%- endif %}
{%- endfor %}
{%- endfor %}

.control
op
{#- A print line takes only so many vectors, so the samples go out in groups. #}
{%- for start in range(0, samples, 50) %}
print {% for index in range(start, [start + 50, samples] | min) %}v(a{{ index }}) v(b{{ index }}) {% endfor %}>> gate.txt
print {% for index in range(start, [start + 50, samples] | min) %}@m.xa{{ index }}.msky130_fd_pr__{{ model }}[vth] @m.xb{{ index }}.msky130_fd_pr__{{ model }}[vth] {% endfor %}>> threshold.txt
{%- endfor %}
.endc

.end
