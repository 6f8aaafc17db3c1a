* offset testbench of the comparator: slow-ramp offset and hysteresis at 27 C, threshold drift to -20 and 85 C
{%- set reference = 27 %}
{%- set temperatures = {"cold": -20, "hot": 85} %}
{%- set rate = 5e-3 %}
{%- set half_width = 5e-4 %}
{%- set leg = half_width * 2 / rate %}
{%- set ramp_step = 1e-4 %}
{%- set ramp_max_step = 5e-4 %}
{%- set moved = 1e-3 %}
{%- set drift_bracket = 3e-3 %}
{%- set bench = "offset" %}
{%- import "hold.spice.j2" as holds with context %}
{#- The input is VD + VF + VR. The coarse searches move VD, the span search moves VF about it,
    and VR holds the ramp and then the holds about the threshold. Part of the response settles
    in milliseconds, so the ramp runs at 5 mV/s. A temperature change by option keeps the parsed
    circuit and with it the mismatch sample. #}
{#- After the ramp the input is held at the threshold, at 2 spans above it, 0.5 below, 0.5 above
    and 2 below, in that order (holds 1 to 5), so that every hold after the first is entered by a
    step across the threshold or away from it. hold_failed is the first hold that failed, or 0,
    and held_still is 1 only when none did. The holds after a failed one are not run, and their
    swing and end are not printed. #}
{#- An if on a vector that ngspice cannot compute is skipped with a warning, so every check
    starts failed and only a condition that holds clears it. #}
{%- macro require(condition, message) %}
set good = 0
if {{ condition }}
  set good = 1
end
if $good = 0
  echo "{{ message }}"
  quit 1
end
{%- endmacro %}
{#- Threshold by bisection, from the span at 27 C and from a bracket about the threshold at 27 C at
    the other temperatures, each end of which is widened to the span when it does not hold the
    crossing. Each operating point replaces the last one's plot, because ngspice slows down as the
    plots pile up. #}
{%- macro point(value) %}
destroy all
alter vd dc = {{ value }}
op
{%- endmacro %}
{%- macro threshold(name, near=none) %}
{{- point(span) }}
{{- require("v(out) > $high", "offset: OUT is not high with the input " ~ span ~ " V above zero at $temp C") }}
let current = -i(vdd)
set idd_{{ name }} = "$&current"
{%- if near is none %}
{{- point("-" ~ span) }}
{{- require("v(out) < $low", "offset: OUT is not low with the input " ~ span ~ " V below zero at $temp C") }}
set below = "-{{ span }}"
set above = "{{ span }}"
{%- else %}
let edge = {{ near }} + {{ drift_bracket }}
set above = "$&edge"
{{- point("$above") }}
if v(out) <= $half
  set below = $above
  set above = "{{ span }}"
else
  let edge = {{ near }} - {{ drift_bracket }}
  set below = "$&edge"
  {{- point("$below") | indent(2) }}
  if v(out) > $half
    set above = $below
    set below = "-{{ span }}"
    {{- point("-" ~ span) | indent(4) }}
    {{- require("v(out) < $low", "offset: OUT is not low with the input " ~ span ~ " V below zero at $temp C") | indent(4) }}
  end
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
{{- require("gap < " ~ coarse, "offset: the threshold search at $temp C did not close within " ~ bisections ~ " steps") }}
let middle = ($below + $above) / 2
set threshold_{{ name }} = "$&middle"
{%- endmacro %}
{{ dut }}
VDD VDD 0 {vdd}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {icm}
VD D1 0 dc 0
VF D2 D1 dc 0
VR D D2 dc 0 pwl(0 -{{ half_width }} {{ leg }} {{ half_width }} {{ 2 * leg }} -{{ half_width }})
EP INP CM D 0 0.5
EN INN CM D 0 -0.5

.control
set num_threads=1
{{- require("$temp = " ~ reference, "offset: the bench starts at " ~ reference ~ " C, not at $temp C") }}
op
let level = @vdd[dc] * 0.1
set low = "$&level"
let level = @vdd[dc] * 0.5
set half = "$&level"
let level = @vdd[dc] * 0.9
set high = "$&level"
{{- holds.bounds() }}

* threshold at {{ reference }} C
{{- threshold("reference") }}

* span about it
{{- holds.span("reference", "at " ~ reference ~ " C") }}

* ramp up and down by {{ half_width }} V about it
alter vd dc = $threshold_reference
option noinit
{#- Trapezoidal integration rings over the long steps of the ramp and can leave OUT toggling
    after it falls, so the ramp is integrated with gear. #}
option method=gear
tran {{ ramp_step }} {{ 2 * leg }} 0 {{ ramp_max_step }}
meas tran out_start find v(out) at=0
meas tran out_top find v(out) at={{ leg }}
meas tran out_end find v(out) at={{ 2 * leg }}
meas tran input_rising find v(d) when v(out)=$half rise=1
meas tran input_falling find v(d) when v(out)=$half fall=1 td={{ leg }}
{{- require("out_start < $low", "offset: OUT is not low at the start of the ramp") }}
{{- require("out_top > $high", "offset: OUT is not high at the top of the ramp") }}
{{- require("out_end < $low", "offset: OUT is not low at the end of the ramp") }}
{{- require("abs(input_rising - input_falling) < " ~ 2 * half_width, "offset: OUT does not cross VDD/2 both ways within " ~ half_width ~ " V of the threshold") }}
let value = (input_rising + input_falling) / 2 * 1e3
set vos_mv = "$&value"
let value = (input_rising - input_falling) * 1e3
set hysteresis_mv = "$&value"
let value = input_rising * 1e3
set rising_mv = "$&value"
let value = input_falling * 1e3
set falling_mv = "$&value"

* holds about it
{{- holds.run("reference", "at " ~ reference ~ " C", half_width) }}
{%- for name, temperature in temperatures.items() %}

* threshold at {{ temperature }} C
option temp={{ temperature }}
{{- threshold(name, "$threshold_reference") }}
{%- endfor %}

* drift and supply current at each temperature
{%- for name, temperature in temperatures.items() %}
let change = abs($idd_{{ name }} - $idd_reference) / $idd_reference
{{- require("change > " ~ moved, "offset: the supply current at " ~ temperature ~ " C is within " ~ moved ~ " of that at " ~ reference ~ " C, so the temperature change did not take") }}
let drift_{{ name }} = ($threshold_{{ name }} - $threshold_reference) * 1e3
{%- endfor %}
let drift = (abs(drift_cold) + abs(drift_hot) + abs(abs(drift_cold) - abs(drift_hot))) / 2
let rate = {{ rate * 1e3 }}
let threshold_mv = $threshold_reference * 1e3
echo "vos_mv = $vos_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "ramp_mv_per_s = $&rate"
echo "drift_mv = $&drift"
echo "threshold_mv = $&threshold_mv"
echo "rising_mv = $rising_mv"
echo "falling_mv = $falling_mv"
let span_uv = $span_reference * 1e6
echo "span_uv = $&span_uv"
set held = 0
if $failed_reference = 0
  set held = 1
end
echo "held_still = $held"
echo "hold_failed = $failed_reference"
{%- for multiple in hold.multiples %}
if $measured_reference >= {{ loop.index }}
  echo "hold_{{ loop.index }}_swing_mv = $swing_mv_reference_{{ loop.index }}"
  echo "hold_{{ loop.index }}_end_mv = $end_mv_reference_{{ loop.index }}"
end
{%- endfor %}
{%- for name in temperatures %}
echo "drift_{{ name }}_mv = $&drift_{{ name }}"
{%- endfor %}
{%- for name in ["reference"] + temperatures | list %}
let idd_ua = $idd_{{ name }} * 1e6
echo "idd_{{ name }}_ua = $&idd_ua"
{%- endfor %}
.endc

.end
