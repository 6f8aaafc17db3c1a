* trimmed testbench of the comparator: trim search with CAL at 27 C, residual offset at -20, 27, 37 and 85 C
{%- set reference = 27 %}
{%- set temperatures = {"reference": reference, "cold": -20, "body": 37, "hot": 85} %}
{%- set leg = trimmed.half_width * 2 / trimmed.rate %}
{%- set sign_pin, magnitude_pins, cal_pin = cal_pins[0], cal_pins[1:-1], cal_pins[-1] %}
{%- set full = 2 ** magnitude_pins | length - 1 %}
{%- set bench = "trimmed" %}
{%- import "hold.spice.j2" as holds with context %}
{#- The search takes one decision a bit on operating points with the inputs tied. CAL holds the
    threshold half a step against the trim while it runs, so keeping a bit while OUT has not
    flipped rounds the code to the nearest one instead of truncating it. The sign follows OUT at
    code zero in a fixed direction, whatever the circuit does with it. #}
{#- The input is VD + VF + VR, as in the offset bench. The coarse searches move VD, the span
    search moves VF, and VR holds the ramp and the holds about the threshold. A temperature change
    by option keeps the parsed circuit and with it the mismatch sample and the trim code. #}
{#- At 27 C the holds of the offset bench are run at the code found and then at the two full
    codes, each about its own threshold and at the span of the code found. hold_failed and
    hold_failed_plus15 and _minus15 give the first hold that failed at each, or 0, and held_still
    is 1 only when none did. #}
{#- An if on a vector that ngspice cannot compute is skipped with a warning, so every check
    starts failed and only a condition that holds clears it. #}
{%- macro require(condition, message) %}
set good = 0
if {{ condition }}
  set good = 1
end
if $good = 0
  echo "trimmed: {{ message }}"
  quit 1
end
{%- endmacro %}
{#- Each operating point replaces the last one's plot, because ngspice slows down as plots pile
    up, so every result that outlives it is kept in a variable. #}
{%- macro point(value) %}
destroy all
alter vd dc = {{ value }}
op
{%- endmacro %}
{%- macro decide(where) %}
{{- point(0) }}
set decision = 2
if v(out) > $half
  set decision = 1
end
if v(out) <= $half
  set decision = 0
end
{{- require("$decision < 2", "OUT has no level with the inputs tied " ~ where) }}
{%- endmacro %}
{#- Threshold by bisection to within tolerance V, from a bracket whose ends are tried first and
    each widened to the span when it does not hold the crossing, or from the span. With supply,
    the supply current is read first with OUT high at the span. #}
{%- macro threshold(name, where, below_edge=none, above_edge=none, tolerance=coarse, supply=true) %}
{%- if supply %}
{{- point(span) }}
{{- require("v(out) > $high", "OUT is not high with the input " ~ span ~ " V above zero " ~ where) }}
let current = -i(vdd)
set idd_{{ name }} = "$&current"
{%- endif %}
{%- if above_edge is none %}
{%- if not supply %}
{{- point(span) }}
{{- require("v(out) > $high", "OUT is not high with the input " ~ span ~ " V above zero " ~ where) }}
{%- endif %}
{{- point("-" ~ span) }}
{{- require("v(out) < $low", "OUT is not low with the input " ~ span ~ " V below zero " ~ where) }}
set below = "-{{ span }}"
set above = "{{ span }}"
{%- else %}
let edge = {{ above_edge }}
set above = "$&edge"
{{- point("$above") }}
if v(out) <= $half
  set below = $above
  set above = "{{ span }}"
  {{- point(span) | indent(2) }}
  {{- require("v(out) > $high", "OUT is not high with the input " ~ span ~ " V above zero " ~ where) | indent(2) }}
else
  let edge = {{ below_edge }}
  set below = "$&edge"
  {{- point("$below") | indent(2) }}
  if v(out) > $half
    set above = $below
    set below = "-{{ span }}"
    {{- point("-" ~ span) | indent(4) }}
    {{- require("v(out) < $low", "OUT is not low with the input " ~ span ~ " V below zero " ~ where) | indent(4) }}
  end
end
{%- endif %}
repeat {{ bisections }}
  let gap = $above - $below
  if gap < {{ tolerance }}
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
{{- require("gap < " ~ tolerance, "the threshold search " ~ where ~ " did not close within " ~ bisections ~ " steps") }}
let middle = ($below + $above) / 2
set threshold_{{ name }} = "$&middle"
{%- endmacro %}
{%- macro ramp(name, temperature) %}
alter vd dc = $threshold_{{ name }}
alter @vr[pwl] = [ 0 -{{ trimmed.half_width }} {{ leg }} {{ trimmed.half_width }} {{ 2 * leg }} -{{ trimmed.half_width }} ]
tran {{ trimmed.ramp_step }} {{ 2 * leg }} 0 {{ trimmed.ramp_max_step }}
meas tran out_start find v(out) at=0
meas tran out_top find v(out) at={{ leg }}
meas tran out_end find v(out) at={{ 2 * leg }}
meas tran input_rising find v(d) when v(out)=$half rise=1
meas tran input_falling find v(d) when v(out)=$half fall=1 td={{ leg }}
{{- require("out_start < $low", "OUT is not low at the start of the ramp at " ~ temperature ~ " C") }}
{{- require("out_top > $high", "OUT is not high at the top of the ramp at " ~ temperature ~ " C") }}
{{- require("out_end < $low", "OUT is not low at the end of the ramp at " ~ temperature ~ " C") }}
{{- require("abs(input_rising - input_falling) < " ~ 2 * trimmed.half_width, "OUT does not cross VDD/2 both ways within " ~ trimmed.half_width ~ " V of the threshold at " ~ temperature ~ " C") }}
let residual = input_rising
if abs(input_falling) > abs(input_rising)
  let residual = input_falling
end
let value = residual * 1e3
set residual_{{ name }} = "$&value"
let value = input_rising * 1e3
set rising_{{ name }} = "$&value"
let value = input_falling * 1e3
set falling_{{ name }} = "$&value"
{%- endmacro %}
{{ pins_dut }}
VDD VDD 0 {vdd}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {icm}
VD D1 0 dc 0
VF D2 D1 dc 0
VR D D2 dc 0 pwl(0 -{{ trimmed.half_width }} {{ leg }} {{ trimmed.half_width }} {{ 2 * leg }} -{{ trimmed.half_width }})
EP INP CM D 0 0.5
EN INN CM D 0 -0.5
{%- for pin in cal_pins %}
V{{ pin }} {{ pin }} 0 dc 0
{%- endfor %}

.control
set num_threads=1
{{- require("$temp = " ~ reference, "the bench starts at " ~ reference ~ " C, not at $temp C") }}
op
let level = @vdd[dc]
set rail = "$&level"
let level = @vdd[dc] * 0.1
set low = "$&level"
let level = @vdd[dc] * 0.5
set half = "$&level"
let level = @vdd[dc] * 0.9
set high = "$&level"
{{- holds.bounds() }}
option noinit
{#- Trapezoidal integration rings over the long steps of the ramp and can leave OUT toggling
    after it falls, so the ramp and the holds are integrated with gear. #}
option method=gear

* sign from the decision at code zero with CAL high
alter v{{ cal_pin | lower }} dc = $rail
{{- decide("at code zero") }}
set first = "$decision"
set kept_{{ sign_pin | lower }} = 0
if $first = 1
  alter v{{ sign_pin | lower }} dc = $rail
  set kept_{{ sign_pin | lower }} = $rail
end
set magnitude = 0
{%- for pin in magnitude_pins %}
{%- set weight = 2 ** (magnitude_pins | length - loop.index) %}

* {{ pin }}, kept while OUT has not flipped
alter v{{ pin | lower }} dc = $rail
{{- decide("with " ~ pin ~ " set") }}
set kept_{{ pin | lower }} = $rail
if $decision = $first
  let magnitude = $magnitude + {{ weight }}
  set magnitude = "$&magnitude"
else
  alter v{{ pin | lower }} dc = 0
  set kept_{{ pin | lower }} = 0
end
{%- endfor %}
alter v{{ cal_pin | lower }} dc = 0
{%- for name, temperature in temperatures.items() %}
{%- if temperature == reference %}

* threshold, span, ramp and holds at {{ temperature }} C
{{- threshold(name, "at " ~ temperature ~ " C", "-" ~ trimmed.bracket, trimmed.bracket) }}
{{- holds.span(name, "at " ~ temperature ~ " C") }}
{{- ramp(name, temperature) }}
{{- holds.run(name, "at " ~ temperature ~ " C", trimmed.half_width) }}
{%- for side, sign in (("plus", 1), ("minus", -1)) %}
{%- set code = side ~ full %}
{%- set where = "at " ~ reference ~ " C and code " ~ ("+" if sign > 0 else "-") ~ full %}

* threshold and holds {{ where }}, at the span of the code found
alter v{{ sign_pin | lower }} dc = {{ "$rail" if sign > 0 else 0 }}
{%- for pin in magnitude_pins %}
alter v{{ pin | lower }} dc = $rail
{%- endfor %}
{%- if sign > 0 %}
{{- threshold(code, where, "$threshold_" ~ name, "$threshold_" ~ name ~ " + " ~ trimmed.full_bracket, supply=false) }}
{%- else %}
{{- threshold(code, where, "$threshold_" ~ name ~ " - " ~ trimmed.full_bracket, "$threshold_" ~ name, supply=false) }}
{%- endif %}
{{- holds.centre(code) }}
set span_{{ code }} = $span_{{ name }}
{{- holds.run(code, where, trimmed.half_width) }}
{%- endfor %}

* code found again
{%- for pin in cal_pins[:-1] %}
alter v{{ pin | lower }} dc = $kept_{{ pin | lower }}
{%- endfor %}
{%- else %}

* threshold and ramp at {{ temperature }} C
option temp={{ temperature }}
{{- threshold(name, "at " ~ temperature ~ " C", "$threshold_reference - " ~ trimmed.bracket, "$threshold_reference + " ~ trimmed.bracket, trimmed.centring) }}
{{- ramp(name, temperature) }}
{%- endif %}
{%- endfor %}

* supply current at each temperature
{%- for name, temperature in temperatures.items() if temperature != reference %}
let change = abs($idd_{{ name }} - $idd_reference) / $idd_reference
{{- require("change > " ~ trimmed.moved, "the supply current at " ~ temperature ~ " C is within " ~ trimmed.moved ~ " of that at " ~ reference ~ " C, so the temperature change did not take") }}
{%- endfor %}

* worst residual over temperature
let residual = $residual_reference
{%- for name in temperatures if name != "reference" %}
if abs($residual_{{ name }}) > abs(residual)
  let residual = $residual_{{ name }}
end
{%- endfor %}
let code = $magnitude
if $first = 0
  let code = 0 - $magnitude
end
echo "residual_mv = $&residual"
echo "code = $&code"
let span_uv = $span_reference * 1e6
echo "span_uv = $&span_uv"
set held = 0
if $failed_reference = 0
  if $failed_plus{{ full }} = 0
    if $failed_minus{{ full }} = 0
      set held = 1
    end
  end
end
echo "held_still = $held"
echo "hold_failed = $failed_reference"
{%- for side in ("plus", "minus") %}
echo "hold_failed_{{ side }}{{ full }} = $failed_{{ side }}{{ full }}"
{%- endfor %}
{%- for name in temperatures %}
echo "residual_{{ "ref" if name == "reference" else name }}_mv = $residual_{{ name }}"
{%- endfor %}
{%- for name in temperatures %}
let idd_ua = $idd_{{ name }} * 1e6
echo "idd_{{ name }}_ua = $&idd_ua"
{%- endfor %}
{%- for name in temperatures %}
echo "rising_{{ name }}_mv = $rising_{{ name }}"
echo "falling_{{ name }}_mv = $falling_{{ name }}"
{%- endfor %}
.endc

.end
