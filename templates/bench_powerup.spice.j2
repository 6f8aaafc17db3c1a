* power-up testbench of the comparator: bias and OUT after a fast and a slow supply ramp from zero, trim and CAL pins low and high
{%- set ramps = [("fast", 1e-6), ("slow", 100e-6)] %}
{%- set settle = 100e-6 %}
{%- set flip = 20e-6 %}
{%- set edge = 1e-9 %}
{%- set average = 5e-6 %}
{%- set differential = 0.1 %}
{%- set levels = [("low", 0), ("high", 1)] %}
{%- set tolerance = 0.05 %}
{%- set floor = 1e-6 %}
{%- set step = 20e-9 %}
{%- set max_step = 500e-9 %}
{#- The settling window leaves the weak start-up chain several times the few tens of microseconds
    that it needs after the fast ramp. Every branch of the comparator is mirrored from the
    reference, so the supply current stands for the bias current. We average it over the end of
    each window because a single trapezoidal step can carry a capacitor current of a few percent. #}
{%- macro number(value) %}{{ "%g" | format(value) }}{% endmacro %}
{#- An if on a vector that could not be computed goes on silently, so every verdict starts
    failed, and a failed meas leaves its vector as it was, so each one starts from a mark that
    no measurement can give. #}
{%- macro verdict(condition) %}
let verdict = 0
let verdict = {{ condition }}
{%- endmacro %}
{%- macro require(condition, message) %}
{{- verdict(condition) }}
if verdict = 0
  echo "powerup: {{ message }}"
  quit 1
end
{%- endmacro %}
{%- macro check(condition, message) %}
{{- verdict(condition) }}
if verdict = 0
  echo "powerup: {{ message }}"
  set started = 0
end
{%- endmacro %}
{%- macro measure(name, what) %}
let {{ name }} = -1e30
meas tran {{ name }} {{ what }}
{{- require(name ~ " > -1e29", name | replace("_", " ") ~ " could not be measured") }}
{%- endmacro %}
{{ pins_dut }}
.param ramp = {{ number(ramps[0][1]) }}
.param pins = 0
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter

* The common mode tracks half the supply, so the inputs stay inside the rails during the ramp and
* no input junction can feed the bias. The differential of {{ number(differential * 1000) }} mV is well beyond the
* untrimmed offset limit and the full trim range, so the sign alone sets the rail OUT must reach.
ECM CM 0 VDD 0 0.5
VS D 0 dc {{ differential }} pwl(0 {{ differential }} {ramp + {{ number(settle) }}} {{ differential }} {ramp + {{ number(settle + edge) }}} -{{ differential }})
EP INP CM D 0 0.5
EN INN CM D 0 -0.5

* Every TRIM pin and CAL follows the supply, or stays at VSS, so that a pin held high ramps with it.
{%- for pin in cal_pins %}
E{{ pin }} {{ pin }} 0 VDD 0 {pins}
{%- endfor %}

.control
set num_threads=1
set started = 1

{%- for pin_name, pin_level in levels %}

* pins {{ pin_name }}: operating points at both input signs
{%- if not loop.first %}
alterparam pins = {{ pin_level }}
alterparam ramp = {{ number(ramps[0][1]) }}
reset
{%- endif %}
alter vs dc = {{ differential }}
op
let level = @vdd[dc] * 0.1
set low = "$&level"
let level = @vdd[dc] * 0.9
set high = "$&level"
let current = -i(vdd)
set idd_high = "$&current"
{{- require("v(out) >= $high", "OUT is not high at the operating point with the input " ~ differential ~ " V above zero") }}
alter vs dc = -{{ differential }}
op
let current = -i(vdd)
set idd_low = "$&current"
{{- require("v(out) <= $low", "OUT is not low at the operating point with the input " ~ differential ~ " V below zero") }}

* Leakage alone draws a few nA, so an operating point under the floor has the reference off and
* gives nothing to compare with.
{{- require("$idd_high >= " ~ floor, "the operating point draws $idd_high A, the reference is off") }}
{{- require("$idd_low >= " ~ floor, "the operating point draws $idd_low A, the reference is off") }}
{{- check("$idd_high <= " ~ supply_limit ~ " and $idd_low <= " ~ supply_limit,
          "with the pins " ~ pin_name ~ " the operating point draws more than the supply_current limit") }}
let level = $idd_high * 1e6
set op_idd_{{ pin_name }} = "$&level"
let level = $idd_low * 1e6
set op_flip_idd_{{ pin_name }} = "$&level"
{%- for name, ramp in ramps %}
{%- set name = name ~ "_" ~ pin_name %}
{%- set settled = ramp + settle %}
{%- set stop = settled + flip %}
{%- set late = "from=" ~ number(settled - average) ~ " to=" ~ number(settled) %}
{%- set flipped = "from=" ~ number(stop - average) ~ " to=" ~ number(stop) %}

* {{ name }} ramp of {{ number(ramp * 1e6) }} us from a discharged start, pins {{ pin_name }}
{%- if not loop.first %}
alterparam ramp = {{ number(ramp) }}
reset
{%- endif %}
tran {{ number(step) }} {{ number(stop) }} 0 {{ number(max_step) }} uic
let idd = -i(vdd)
{{- measure(name ~ "_input", "min v(d) " ~ late) }}
{{- measure(name ~ "_flipped", "max v(d) " ~ flipped) }}
{{- require(name ~ "_input >= " ~ differential, "the input before the flip is not the one of the first operating point") }}
{{- require(name ~ "_flipped <= -" ~ differential, "the input after the flip is not the one of the second operating point") }}
{{- measure(name ~ "_idd", "avg idd " ~ late) }}
{{- measure(name ~ "_out", "min v(out) " ~ late) }}
{{- measure(name ~ "_flip_idd", "avg idd " ~ flipped) }}
{{- measure(name ~ "_flip_out", "max v(out) " ~ flipped) }}
{{- check("abs(" ~ name ~ "_idd / $idd_high - 1) <= " ~ tolerance,
          "after the " ~ name ~ " ramp the supply current is off its operating point by more than " ~ number(tolerance * 100) ~ " percent") }}
{{- check(name ~ "_out >= $high", "after the " ~ name ~ " ramp OUT is not high") }}
{{- check("abs(" ~ name ~ "_flip_idd / $idd_low - 1) <= " ~ tolerance,
          "after the " ~ name ~ " ramp and the flip the supply current is off its operating point by more than " ~ number(tolerance * 100) ~ " percent") }}
{{- check(name ~ "_flip_out <= $low", "after the " ~ name ~ " ramp OUT does not follow the flip of the input") }}
{{- check(name ~ "_idd <= " ~ supply_limit ~ " and " ~ name ~ "_flip_idd <= " ~ supply_limit,
          "after the " ~ name ~ " ramp the supply current is over the supply_current limit") }}
{%- endfor %}
{%- endfor %}

echo "started = $started"
{%- for pin_name, pin_level in levels %}
echo "op_idd_{{ pin_name }}_ua = $op_idd_{{ pin_name }}"
echo "op_flip_idd_{{ pin_name }}_ua = $op_flip_idd_{{ pin_name }}"
{%- endfor %}
.endc

.end
