* Operating points of the first stage for chavra check-front, tt at {{ temp }} C and {{ vdd }} V.
* At every common mode and at trim code zero and full code of either sign, the differential input
* is found by bisection where the first stage's outputs S1P and S1N are equal, as the comparator
* runs about its threshold, and the devices of the front are printed there.
{%- macro require(condition, message) %}
set good = 0
if {{ condition }}
  set good = 1
end
if $good = 0
  echo "check-front: {{ message }}"
  quit 1
end
{%- endmacro %}
.lib "{{ library }}" tt
.temp {{ temp }}

{{ netlist }}

XDUT VDD 0 INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 comparator
VDD VDD 0 {{ vdd }}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {{ common_modes[0] }}
VINP INP CM dc 0
VINN INN CM dc 0
{%- for pin in pins %}
V{{ pin }} {{ pin }} 0 0
{%- endfor %}

.control
set num_threads=1
{%- for code in codes %}
{%- set code_index = loop.index0 %}

* trim code {{ code.value }}
{%- for pin, level in code.levels %}
alter V{{ pin }} dc = {{ level }}
{%- endfor %}
{%- for icm in common_modes %}
{%- set point = code_index * common_modes | length + loop.index0 %}
alter VCM dc = {{ icm }}
alter VINP dc = {{ span / 2 }}
alter VINN dc = -{{ span / 2 }}
destroy all
op
{{- require("v(xdut.s1p) > v(xdut.s1n)", "S1P is not above S1N with the input " ~ span ~ " V high at code " ~ code.value ~ " and " ~ icm ~ " V") }}
alter VINP dc = -{{ span / 2 }}
alter VINN dc = {{ span / 2 }}
destroy all
op
{{- require("v(xdut.s1p) < v(xdut.s1n)", "S1P is not below S1N with the input " ~ span ~ " V low at code " ~ code.value ~ " and " ~ icm ~ " V") }}
set below = "-{{ span }}"
set above = "{{ span }}"
repeat {{ bisections }}
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  let half = $middle / 2
  set half = "$&half"
  let other = -$middle / 2
  set other = "$&other"
  alter VINP dc = $half
  alter VINN dc = $other
  destroy all
  op
  if v(xdut.s1p) > v(xdut.s1n)
    set above = $middle
  else
    set below = $middle
  end
end
let gap = $above - $below
{{- require("gap < " ~ resolution, "the balance search did not close at code " ~ code.value ~ " and " ~ icm ~ " V") }}
print {% for probe in probes %}@m.xdut.xfront.x{{ probe.device | lower }}.msky130_fd_pr__{{ probe.model }}[{{ probe.parameter }}] {% endfor %}> point_{{ point }}.txt
{%- endfor %}
{%- endfor %}
.endc

.end
