* noise testbench of the comparator: input-referred noise with stage {{ stages }} balanced
{%- set start = 10 %}
{%- set stop = "100k" %}
{%- set points = 20 %}
{%- set agreement = 0.15 %}
{%- set swing = 0.01 %}
{%- set residual_limit = 1e-4 %}
{#- The input is VD + VF, as in the dc bench. The coarse search moves VD and the fine search
    moves VF about it, because ngspice hands a control variable to alter with six digits only.
    The split is the differential output of stage {{ stages }}, the last linear one. #}
{%- macro split(source, value) %}
alter {{ source }} dc = {{ value }}
op
let split = v(xdut.s{{ stages }}p) - v(xdut.s{{ stages }}n)
{%- endmacro %}
{%- macro bisect(source, result, resolution) %}
repeat {{ bisections }}
  let gap = $above - $below
  if gap < {{ resolution }}
    break
  end
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  {{- split(source, "$middle") | indent(2) }}
  if split > 0
    set above = $middle
  else
    set below = $middle
  end
end
let gap = $above - $below
if gap >= {{ resolution }}
  echo "noise: the search for {{ result }} did not close within {{ bisections }} steps"
  quit 1
end
let middle = ($below + $above) / 2
set {{ result }} = "$&middle"
{%- endmacro %}
{#- An if on a vector that could not be computed goes on silently, so every check starts
    from a failed verdict and only a condition that evaluates true clears it. #}
{%- macro require(condition, message) %}
let verdict = 0
let verdict = {{ condition }}
if verdict = 0
  echo "noise: {{ message }}"
  quit 1
end
{%- endmacro %}
{%- macro agree(first, second) %}
{{- require("abs($" ~ first ~ " / $" ~ second ~ " - 1) <= " ~ agreement,
            "the " ~ first | replace("_", " ") ~ " $" ~ first ~ " and the " ~ second | replace("_", " ") ~ " $" ~ second
            ~ " differ by more than " ~ "%g" | format(agreement * 100) ~ " percent") }}
{%- endmacro %}
{{ dut }}
VDD VDD 0 {vdd}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {icm}
VD D1 0 dc 0
VF D D1 dc 0 ac 1
EP INP CM D 0 0.5
EN INN CM D 0 -0.5

.control
set num_threads=1
unset sqrnoise

* split of opposite signs at both ends of the coarse search
{{- split("vd", span) }}
{{- require("split > 0", "the stage " ~ stages ~ " split is not positive with the input " ~ span ~ " V above zero") }}
{{- split("vd", "-" ~ span) }}
{{- require("split < 0", "the stage " ~ stages ~ " split is not negative with the input " ~ span ~ " V below zero") }}

* coarse balance
set below = "-{{ span }}"
set above = "{{ span }}"
{{- bisect("vd", "center", coarse) }}
alter vd dc = $center

* fine window about it, widened until the split changes sign inside
set window = {{ window }}
set found = 0
repeat {{ widenings }}
  {{- split("vf", "-$window") | indent(2) }}
  let level = split
  set lower = "$&level"
  {{- split("vf", "$window") | indent(2) }}
  if $lower < 0
    if split > 0
      set found = 1
      break
    end
  end
  let wider = $window * 2
  set window = "$&wider"
end
if $found = 0
  echo "noise: the stage {{ stages }} split does not change sign within $window V of the coarse balance"
  quit 1
end

* fine balance
set below = "-$window"
set above = $window
{{- bisect("vf", "balance", fine) }}
{{- split("vf", "$balance") }}
let residual = split
set residual = "$&residual"
{{- require("abs(residual) <= " ~ residual_limit, "the stage " ~ stages ~ " split is $residual V at the balance") }}

* small-signal gain at {{ start }} Hz
ac lin 1 {{ start }} {{ start }}
let gain = abs(v(xdut.s{{ stages }}p) - v(xdut.s{{ stages }}n))
set ac_gain = "$&gain"
{{- require("$ac_gain > 0", "no small-signal gain to stage " ~ stages) }}

* incremental gain from two operating points, about {{ swing }} V of split either side of the balance
let step = {{ swing }} / $ac_gain
set step = "$&step"
let level = $balance - $step
set level = "$&level"
{{- split("vf", "$level") }}
let level = split
set lower = "$&level"
let level = $balance + $step
set level = "$&level"
{{- split("vf", "$level") }}
let gain = (split - $lower) / (2 * $step)
set dc_gain = "$&gain"
{{- require("$dc_gain > 0", "the stage " ~ stages ~ " split does not rise through the balance") }}
alter vf dc = $balance

* noise at stage {{ stages }}, referred to the input through the gain from VF
noise v(xdut.s{{ stages }}p, xdut.s{{ stages }}n) vf dec {{ points }} {{ start }} {{ stop }}
let total = inoise_total
set total = "$&total"
{{- require("$total > 0", "no input noise") }}
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set noise_gain = "$&gain"

* The noise analysis finds its own operating point, which can settle off the balance near the
* threshold. Its gain must agree with the ac gain and both with the incremental gain.
{{- agree("noise_gain", "ac_gain") }}
{{- agree("noise_gain", "dc_gain") }}
{{- agree("ac_gain", "dc_gain") }}

let vn_uvrms = $total * 1e6
let noise_gain_db = 20 * log10($noise_gain)
let ac_gain_db = 20 * log10($ac_gain)
let dc_gain_db = 20 * log10($dc_gain)
let balance_mv = ($center + $balance) * 1e3
let residual_uv = $residual * 1e6
echo "vn_uvrms = $&vn_uvrms"
echo "noise_gain_db = $&noise_gain_db"
echo "ac_gain_db = $&ac_gain_db"
echo "dc_gain_db = $&dc_gain_db"
echo "balance_mv = $&balance_mv"
echo "residual_uv = $&residual_uv"
.endc

.end
