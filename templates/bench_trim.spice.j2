* trim testbench of the comparator: threshold at each of the 31 trim codes
{#- Code c sets TRIM4 high for c > 0 and the magnitude bits to |c|. The threshold at each code
    is found by bisection on operating points, over the span of the dc bench at the lowest code
    and from a bracket about the last threshold after it, widened to the span when the bracket
    does not hold the crossing. Each operating point replaces the last one's plot, because ngspice
    slows down as the plots pile up. #}
{%- macro require(condition, message) %}
set good = 0
if {{ condition }}
  set good = 1
end
if $good = 0
  echo "trim: {{ message }}"
  quit 1
end
{%- endmacro %}
{%- macro point(value) %}
destroy all
alter vd dc = {{ value }}
op
{%- endmacro %}
{{ trim_dut }}
VDD VDD 0 {vdd}
VCM CM 0 {icm}
VD D 0 dc 0
EP INP CM D 0 0.5
EN INN CM D 0 -0.5
{%- for pin in trim_pins %}
V{{ pin }} {{ pin }} 0 dc 0
{%- endfor %}

.control
set num_threads=1
op
let level = @vdd[dc]
set rail = "$&level"
let level = @vdd[dc] * 0.5
set half = "$&level"
let level = @vdd[dc] * 0.1
set low = "$&level"
let level = @vdd[dc] * 0.9
set high = "$&level"
{%- for code in codes %}

* code {{ code.value }}
{%- for pin, level in code.pins %}
alter v{{ pin | lower }} dc = {{ "$rail" if level else "0" }}
{%- endfor %}
{%- if loop.first %}
{{- point(span) }}
{{- require("v(out) > $high", "OUT is not high with the input " ~ span ~ " V above zero at code " ~ code.value) }}
{{- point("-" ~ span) }}
{{- require("v(out) < $low", "OUT is not low with the input " ~ span ~ " V below zero at code " ~ code.value) }}
set below = "-{{ span }}"
set above = "{{ span }}"
{%- else %}
let edge = $last + {{ bracket_above }}
set above = "$&edge"
{{- point("$above") }}
if v(out) <= $half
  set above = "{{ span }}"
end
let edge = $last - {{ bracket_below }}
set below = "$&edge"
{{- point("$below") }}
if v(out) > $half
  set below = "-{{ span }}"
end
{%- endif %}
repeat {{ bisections }}
  let gap = $above - $below
  if gap < {{ coarse }}
    break
  end
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  {{- point("$middle") | indent(2) }}
  if v(out) > $half
    set above = $middle
  else
    set below = $middle
  end
end
let gap = $above - $below
{{- require("gap < " ~ coarse, "the search at code " ~ code.value ~ " did not close within " ~ bisections ~ " steps") }}
let middle = ($below + $above) / 2
set last = "$&middle"
let middle = middle * 1e3
set threshold_{{ code.index }} = "$&middle"
{%- endfor %}

* range, largest step and monotonicity
let shift_up = $threshold_{{ codes[-1].index }} - $threshold_{{ zero }}
let shift_down = $threshold_{{ zero }} - $threshold_{{ codes[0].index }}
let range_mv = shift_up
if shift_down < shift_up
  let range_mv = shift_down
end
let step_mv = 0
let monotonic = 1
{%- for code in codes[1:] %}
let step = $threshold_{{ code.index }} - $threshold_{{ code.index - 1 }}
if step <= 0
  let monotonic = 0
end
let step = abs(step)
if step > step_mv
  let step_mv = step
end
{%- endfor %}
let threshold_mv = $threshold_{{ zero }}
echo "threshold_mv = $&threshold_mv"
echo "shift_up_mv = $&shift_up"
echo "shift_down_mv = $&shift_down"
echo "range_mv = $&range_mv"
echo "step_mv = $&step_mv"
echo "monotonic = $&monotonic"
.endc

.end
