* trim testbench of the comparator: threshold at each of the 31 trim codes, the half step of CAL, and the full-code shift at -20 and 85 C
{%- set temperatures = {"cold": -20, "hot": 85} %}
{%- set moved = 1e-3 %}
{%- set reference = 27 %}
{#- Code c sets TRIM4 high for c > 0 and the magnitude bits to |c|. The threshold at each code
    is found by bisection on operating points, over the span of the dc bench at the lowest code
    and after it from a narrow bracket about the threshold that the last step predicts. An end of
    the bracket that does not hold the crossing becomes the other end of a wider bracket about the
    last threshold, and then of the span. Each operating point replaces the last one's plot, because ngspice
    slows down as the plots pile up. In a run at 27 C, where the trim is found, the full-code
    shifts are found again at -20 C and 85 C, unless the span no longer holds the threshold there,
    which the run then prints instead of trim_drift_mv. A temperature change by option keeps the parsed
    circuit, and the supply current shows that it took. #}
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
{%- macro code_pins(code) %}
{%- for pin, level in code.pins %}
alter v{{ pin | lower }} dc = {{ "$rail" if level else "0" }}
{%- endfor %}
{%- endmacro %}
{%- macro span_ends(code, where) %}
{{- point(span) }}
{{- require("v(out) > $high", "OUT is not high with the input " ~ span ~ " V above zero at code " ~ code.value ~ where) }}
{{- point("-" ~ span) }}
{{- require("v(out) < $low", "OUT is not low with the input " ~ span ~ " V below zero at code " ~ code.value ~ where) }}
set below = "-{{ span }}"
set above = "{{ span }}"
{%- endmacro %}
{#- The full-code shifts at another temperature are sought about the threshold at 27 C, and an
    end that does not hold the crossing gives way to the span, which must hold it. #}
{%- macro found_ends(near) %}
let edge = {{ near }} + {{ bracket_drift }}
set above = "$&edge"
{{- point("$above") }}
if v(out) <= $half
  set below = $above
  set above = "{{ span }}"
  {{- point(span) | indent(2) }}
  set good = 0
  if v(out) > $high
    set good = 1
  end
  if $good = 0
    set drifted = 0
  end
else
  let edge = {{ near }} - {{ bracket_drift }}
  set below = "$&edge"
  {{- point("$below") | indent(2) }}
  if v(out) > $half
    set above = $below
    set below = "-{{ span }}"
    {{- point("-" ~ span) | indent(4) }}
    set good = 0
    if v(out) < $low
      set good = 1
    end
    if $good = 0
      set drifted = 0
    end
  end
end
{%- endmacro %}
{#- Bracket about a predicted threshold, each end tested and widened in turn #}
{%- macro bracket(predicted, near) %}
let edge = {{ predicted }} + {{ bracket_predicted }}
set above = "$&edge"
{{- point("$above") }}
if v(out) <= $half
  set below = $above
  let edge = {{ near }} + {{ bracket_above }}
  set above = "$&edge"
  {{- point("$above") | indent(2) }}
  if v(out) <= $half
    set below = $above
    set above = "{{ span }}"
  end
else
  let edge = {{ predicted }} - {{ bracket_predicted }}
  set below = "$&edge"
  {{- point("$below") | indent(2) }}
  if v(out) > $half
    set above = $below
    let edge = {{ near }} - {{ bracket_below }}
    set below = "$&edge"
    {{- point("$below") | indent(4) }}
    if v(out) > $half
      set above = $below
      set below = "-{{ span }}"
    end
  end
end
{%- endmacro %}
{%- macro bisect(code, result, where) %}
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
{{- require("gap < " ~ coarse, "the search at code " ~ code.value ~ where ~ " did not close within " ~ bisections ~ " steps") }}
let middle = ($below + $above) / 2
set previous = "$last"
set last = "$&middle"
let middle = middle * 1e3
set {{ result }} = "$&middle"
{%- endmacro %}
{{ pins_dut }}
VDD VDD 0 {vdd}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {icm}
VD D 0 dc 0
EP INP CM D 0 0.5
EN INN CM D 0 -0.5
{%- for pin in cal_pins %}
V{{ pin }} {{ pin }} 0 dc 0
{%- endfor %}

.control
set num_threads=1
set reference = "$temp"
set last = 0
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
{{- code_pins(code) }}
{%- if loop.first %}
{{- span_ends(code, "") }}
{%- elif loop.index == 2 %}
{{- bracket("$last", "$last") }}
{%- else %}
let edge = $last + ($last - $previous)
set predicted = "$&edge"
{{- bracket("$predicted", "$last") }}
{%- endif %}
{%- if code.index == zero %}
{{- point(0) }}
let current = -i(vdd)
set idd_reference = "$&current"
{%- endif %}
{{- bisect(code, "threshold_" ~ code.index, "") }}
{%- endfor %}

* CAL at code zero, where it raises the threshold by half a step
{{- code_pins(codes[zero]) }}
alter vcal dc = $rail
let edge = $threshold_{{ zero }} * 1e-3
set near = "$&edge"
let edge = ($threshold_{{ zero }} + $threshold_{{ zero + 1 }}) * 0.5e-3
set predicted = "$&edge"
{{- bracket("$predicted", "$near") }}
{{- bisect(codes[zero], "calibrated", " with CAL high") }}
alter vcal dc = 0

* full-code shifts at other temperatures, in a run at {{ reference }} C
set drifted = 0
if $reference = {{ reference }}
set drifted = 1
{%- for name, temperature in temperatures.items() %}

* full-code shift at {{ temperature }} C
option temp={{ temperature }}
{%- for code in [codes[0], codes[zero], codes[-1]] %}
if $drifted = 1
{{- code_pins(code) }}
{{- found_ends("$threshold_" ~ code.index ~ " * 1e-3") }}
{%- if code.index == zero %}
{{- point(0) }}
let current = -i(vdd)
set idd_{{ name }} = "$&current"
{%- endif %}
end
if $drifted = 1
{{- bisect(code, name ~ "_" ~ code.index, " at " ~ temperature ~ " C") }}
end
{%- endfor %}
{%- endfor %}
end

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

* largest change of either full-code shift from {{ reference }} C
if $drifted = 1
let drift_mv = 0
{%- for name, temperature in temperatures.items() %}
let change = abs($idd_{{ name }} - $idd_reference) / $idd_reference
{{- require("change > " ~ moved, "the supply current at " ~ temperature ~ " C is within " ~ moved ~ " of that at $reference C, so the temperature change did not take") }}
let shift_up_{{ name }} = ${{ name }}_{{ codes[-1].index }} - ${{ name }}_{{ zero }}
let shift_down_{{ name }} = ${{ name }}_{{ zero }} - ${{ name }}_{{ codes[0].index }}
let change = abs(shift_up_{{ name }} - shift_up)
if change > drift_mv
  let drift_mv = change
end
let change = abs(shift_down_{{ name }} - shift_down)
if change > drift_mv
  let drift_mv = change
end
{%- endfor %}
echo "trim_drift_mv = $&drift_mv"
{%- for name in temperatures %}
echo "shift_up_{{ name }}_mv = $&shift_up_{{ name }}"
echo "shift_down_{{ name }}_mv = $&shift_down_{{ name }}"
{%- endfor %}
{%- for name in ["reference"] + temperatures | list %}
let idd_ua = $idd_{{ name }} * 1e6
echo "idd_{{ name }}_ua = $&idd_ua"
{%- endfor %}
else
if $reference = {{ reference }}
  echo "trim: the threshold at full code is outside the span of {{ span }} V at -20 C or 85 C, so trim_drift_mv is not measured"
end
end
let threshold_mv = $threshold_{{ zero }}
echo "threshold_mv = $&threshold_mv"
let cal_shift_mv = $calibrated - $threshold_{{ zero }}
let cal_share = cal_shift_mv / (shift_up / {{ codes[-1].value }})
echo "cal_shift_mv = $&cal_shift_mv"
echo "cal_share = $&cal_share"
echo "shift_up_mv = $&shift_up"
echo "shift_down_mv = $&shift_down"
echo "range_mv = $&range_mv"
echo "step_mv = $&step_mv"
echo "monotonic = $&monotonic"
.endc

.end
