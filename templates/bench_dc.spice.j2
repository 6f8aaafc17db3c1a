* dc testbench of the comparator: supply current and gain around the threshold
{#- The input is VD + VF. The coarse search moves VD and the fine searches move VF about it,
    because ngspice hands a control variable to alter with six digits only. #}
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
{%- macro point(source, value) %}
alter {{ source }} dc = {{ value }}
op
let current = -i(vdd)
if current > $idd
  set idd = "$&current"
end
{%- endmacro %}
{%- macro bisect(source, target, result, resolution) %}
repeat {{ bisections }}
  let gap = $above - $below
  if gap < {{ resolution }}
    break
  end
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  {{- point(source, "$middle") | indent(2) }}
  if v(out) > {{ target }}
    set above = $middle
  else
    set below = $middle
  end
end
let gap = $above - $below
{{- require("gap < " ~ resolution, "dc: the search for " ~ result ~ " did not close within " ~ bisections ~ " steps") }}
let middle = ($below + $above) / 2
set {{ result }} = "$&middle"
{%- endmacro %}
{{ dut }}
VDD VDD 0 {vdd}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {icm}
VD D1 0 dc 0
VF D D1 dc 0
EP INP CM D 0 0.5
EN INN CM D 0 -0.5

.control
set num_threads=1
op
let level = @vdd[dc] * 0.1
set low = "$&level"
let level = @vdd[dc] * 0.5
set half = "$&level"
let level = @vdd[dc] * 0.9
set high = "$&level"
set idd = 0

* OUT at opposite rails at both ends of the coarse search
{{- point("vd", span) }}
{{- require("v(out) > $high", "dc: OUT is not high with the input " ~ span ~ " V above zero") }}
{{- point("vd", "-" ~ span) }}
{{- require("v(out) < $low", "dc: OUT is not low with the input " ~ span ~ " V below zero") }}

* coarse threshold
set below = "-{{ span }}"
set above = "{{ span }}"
{{- bisect("vd", "$half", "center", coarse) }}
alter vd dc = $center

* fine window about it, widened until OUT spans 10 to 90 percent
set window = {{ window }}
set found = 0
repeat {{ widenings }}
  {{- point("vf", "-$window") | indent(2) }}
  let level = v(out)
  set start = "$&level"
  {{- point("vf", "$window") | indent(2) }}
  if $start < $low
    if v(out) > $high
      set found = 1
      break
    end
  end
  let wider = $window * 2
  set window = "$&wider"
end
{{- require("$found = 1", "dc: OUT does not cross 10 and 90 percent of VDD within $window V of the threshold") }}

* input at 50, 10 and 90 percent of VDD
set below = "-$window"
set above = $window
{{- bisect("vf", "$half", "v50", fine) }}
set below = "-$window"
set above = $v50
{{- bisect("vf", "$low", "v10", fine) }}
set below = $v50
set above = $window
{{- bisect("vf", "$high", "v90", fine) }}
let width = $v90 - $v10
set width = "$&width"
{{- require("$width > 0", "dc: OUT does not rise through the threshold") }}

* sweep through the transition in steps of three twentieths of its width
let start = $v10 - $width
set sweep = "$&start"
let step = $width * 0.15
set step = "$&step"
repeat 21
  {{- point("vf", "$sweep") | indent(2) }}
  let next = $sweep + $step
  set sweep = "$&next"
end

* OUT high and low 10 mV from the threshold
alter vf dc = 0
{{- point("vd", "$center + 0.01") }}
{{- require("v(out) > $high", "dc: OUT is not high 10 mV above the threshold") }}
{{- point("vd", "$center - 0.01") }}
{{- require("v(out) < $low", "dc: OUT is not low 10 mV below the threshold") }}

let idd_ua = $idd * 1e6
let gain_db = 20 * log10(0.8 * @vdd[dc] / $width)
let threshold_mv = ($center + $v50) * 1e3
echo "idd_ua = $&idd_ua"
echo "gain_db = $&gain_db"
echo "threshold_mv = $&threshold_mv"
.endc

.end
