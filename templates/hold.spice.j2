{#- Span search and holds of the offset and trimmed benches. The input is VD + VF + VR. VD sits on
    the coarse threshold, VF takes the span search about it, and VR carries the holds. #}
{%- set hold_stop = hold.multiples | length * hold.length + hold.edge %}
{%- macro stop(condition, message) %}
set good = 0
if {{ condition }}
  set good = 1
end
if $good = 0
  echo "{{ bench }}: {{ message }}"
  quit 1
end
{%- endmacro %}
{%- macro point(value) %}
destroy all
alter vf dc = {{ value }}
op
{%- endmacro %}
{%- macro bisect(target, result, below, above, count) %}
set below = "{{ below }}"
set above = "{{ above }}"
repeat {{ count }}
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  {{- point("$middle") | indent(2) }}
  if v(out) > {{ target }}
    set above = $middle
  else
    set below = $middle
  end
end
let middle = ($below + $above) / 2
set {{ result }} = "$&middle"
{%- endmacro %}

{#- The input on VF that puts OUT at 50 percent of VDD, which lies within the coarse step of
    zero. Leaves centre_NAME and VD on the coarse threshold. #}
{%- macro centre(name) %}
alter vd dc = $threshold_{{ name }}
{{- bisect("$half", "v50", -coarse, coarse, hold.centre_bisections) }}
set centre_{{ name }} = $v50
alter vf dc = 0
{%- endmacro %}

{#- The inputs on VF that put OUT at 10 and 90 percent of VDD, each bisected a fixed number of
    times between the centre and a window widened until it holds both. Leaves span_NAME,
    centre_NAME and VF at zero. #}
{%- macro span(name, where) %}
{{- centre(name) }}
set window = {{ window }}
set found = 0
repeat {{ widenings }}
  {{- point("-$window") | indent(2) }}
  let level = v(out)
  set start = "$&level"
  {{- point("$window") | indent(2) }}
  if $start < $low
    if v(out) > $high
      set found = 1
      break
    end
  end
  let wider = $window * 2
  set window = "$&wider"
end
{{- stop("$found = 1", "OUT does not cross 10 and 90 percent of VDD within $window V of the threshold " ~ where) }}
{{- bisect("$low", "v10", "-$window", "$v50", hold.bisections) }}
{{- bisect("$high", "v90", "$v50", "$window", hold.bisections) }}
let width = $v90 - $v10
{{- stop("width > 0", "OUT does not rise through the threshold " ~ where) }}
set span_{{ name }} = "$&width"
alter vf dc = 0
{%- endmacro %}

{#- Holds 1 to 5 at the multiples of the span about its centre, in the order of hold.multiples.
    The transient starts from an operating point 0.5 mV below the threshold and steps from each
    hold into the next, so every hold is entered from a moving circuit. It is its own run
    because its steps must resolve an oscillation, which the long steps of a ramp would damp.
    It pauses at the end of each hold, and a hold that fails ends it, because an oscillating
    circuit takes the most steps. Leaves failed_NAME at the first hold that failed, or at zero,
    and measured_NAME at the number of holds measured. #}
{%- macro run(name, where, below) %}
destroy all
alter vd dc = $threshold_{{ name }}
{%- for multiple in hold.multiples %}
let level = $centre_{{ name }} + {{ multiple }} * $span_{{ name }}
set level_{{ loop.index }} = "$&level"
{%- endfor %}
alter @vr[pwl] = [ 0 -{{ below }}
{%- for multiple in hold.multiples %}
{%- set begin = (loop.index - 1) * hold.length %} {{ "%.9g" % (begin + hold.edge) }} $level_{{ loop.index }} {{ "%.9g" % (begin + hold.length) }} $level_{{ loop.index }}
{%- endfor %} ]
set failed_{{ name }} = 0
set measured_{{ name }} = 0
stop when time > {{ "%.9g" % hold.length }}
tran {{ hold.max_step }} {{ "%.9g" % hold_stop }} 0 {{ hold.max_step }}
{%- for multiple in hold.multiples %}
{%- set index = loop.index %}
{%- set begin = (index - 1) * hold.length %}
{%- set end = begin + hold.length %}
{%- set label = "swing_" ~ name ~ "_" ~ index %}
{%- set final = "end_" ~ name ~ "_" ~ index %}

* hold {{ index }}, {{ "at the threshold" if multiple == 0 else "%g spans %s" % (multiple | abs, "above" if multiple > 0 else "below") }}
if $failed_{{ name }} = 0
  meas tran {{ label }} pp v(out) from={{ "%.9g" % (begin + hold.length / 2) }} to={{ "%.9g" % end }}
  meas tran {{ final }} find v(out) at={{ "%.9g" % end }}
  {{- stop(label ~ " >= 0", "the swing of hold " ~ index ~ " " ~ where ~ " was not measured") | indent(2) }}
  {{- stop(final ~ " > -1", "the end of hold " ~ index ~ " " ~ where ~ " was not measured") | indent(2) }}
  set passed = 0
  if {{ label }} <= $still
{%- if multiple >= hold.railed %}
    if {{ final }} >= $railed_high
      set passed = 1
    end
{%- elif multiple <= -hold.railed %}
    if {{ final }} <= $railed_low
      set passed = 1
    end
{%- else %}
    set passed = 1
{%- endif %}
  end
  if $passed = 0
    set failed_{{ name }} = {{ index }}
  end
  set measured_{{ name }} = {{ index }}
  let value = {{ label }} * 1e3
  set swing_mv_{{ name }}_{{ index }} = "$&value"
  let value = {{ final }} * 1e3
  set end_mv_{{ name }}_{{ index }} = "$&value"
{%- if not loop.last %}
  if $failed_{{ name }} = 0
    delete all
    stop when time > {{ "%.9g" % (end + hold.length) }}
    resume
  end
{%- endif %}
end
{%- endfor %}
delete all
{%- endmacro %}

{#- Bounds of the holds from the supply #}
{%- macro bounds() %}
let level = @vdd[dc] * {{ hold.swing }}
set still = "$&level"
let level = @vdd[dc] * (1 - {{ hold.rail }})
set railed_high = "$&level"
let level = @vdd[dc] * {{ hold.rail }}
set railed_low = "$&level"
{%- endmacro %}
