* delay testbench of the comparator: 5 mV and 500 mV overdrive from 100 mV on the far side
{#- Events, each from {{ start }} V on the far side of the threshold:
    rising 5 mV, falling 5 mV, rising 500 mV, falling 500 mV. The large overdrive is cut
    where an input would leave the rails, allowing for a threshold of up to the margin. #}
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
{{ dut }}
CL OUT 0 {cload}
VDD VDD 0 {vdd}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VCM CM 0 {icm}
.param margin = {{ margin }}
.param large = {min({{ large }}, 2 * min(icm, vdd - icm) - margin)}
VLARGE LARGE 0 {large}
VTH T 0 dc 0
VSTEP D T dc 0 pwl(
{%- for time, level in steps %}
+ {{ time }} {{ level }}
{%- endfor %}
+ )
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

* threshold by bisection
alter vth dc = {{ start }}
op
{{- require("v(out) > $high", "delay: OUT is not high with the input " ~ start ~ " V above zero") }}
alter vth dc = -{{ start }}
op
{{- require("v(out) < $low", "delay: OUT is not low with the input " ~ start ~ " V below zero") }}
set below = "-{{ start }}"
set above = "{{ start }}"
repeat {{ bisections }}
  let gap = $above - $below
  if gap < {{ coarse }}
    break
  end
  let middle = ($below + $above) / 2
  set middle = "$&middle"
  alter vth dc = $middle
  op
  if v(out) > $half
    set above = $middle
  else
    set below = $middle
  end
end
let gap = $above - $below
{{- require("gap < " ~ coarse, "delay: the threshold search did not close within " ~ bisections ~ " steps") }}
let center = ($below + $above) / 2
set center = "$&center"
{{- require("abs($center) <= " ~ margin, "delay: the threshold $center V is beyond the " ~ margin ~ " V that the rail limit allows for") }}
alter vth dc = $center

tran {{ step }} {{ stop }} 0 {{ max_step }}
let overdrive = v(d) - v(t)
{%- for stage in range(1, stages + 1) %}
let stage{{ stage }} = v(xdut.s{{ stage }}p) - v(xdut.s{{ stage }}n)
{%- endfor %}
{%- for event in events %}

* {{ event.name }}
meas tran level_{{ event.name }} find v(out) at={{ event.time }}
{{- require("level_" ~ event.name ~ (" < $low" if event.edge == "rise" else " > $high"), "delay: OUT is not settled before the " ~ event.name ~ " event") }}
meas tran in_{{ event.name }} when overdrive=0 {{ event.edge }}=1 td={{ event.time }}
meas tran out_{{ event.name }} when v(out)=$half {{ event.edge }}=1 td={{ event.time }}
meas tran end_{{ event.name }} find v(out) at={{ event.end }}
{{- require("end_" ~ event.name ~ (" > $high" if event.edge == "rise" else " < $low"), "delay: OUT is not settled after the " ~ event.name ~ " event") }}
let tpd_{{ event.name }} = (out_{{ event.name }} - in_{{ event.name }}) * 1e9
{%- if event.name.endswith("_5mv") %}

* time from the input crossing to each stage output crossing balance
{%- for stage in range(1, stages + 1) %}
meas tran balance_{{ stage }}_{{ event.name }} when stage{{ stage }}=0 {{ event.edge }}=1 td={{ event.time }}
let stage{{ stage }}_{{ event.name }}_ns = (balance_{{ stage }}_{{ event.name }} - in_{{ event.name }}) * 1e9
{%- endfor %}
{%- endif %}
{%- endfor %}

let tpd_5mv_ns = (tpd_rise_5mv + tpd_fall_5mv + abs(tpd_rise_5mv - tpd_fall_5mv)) / 2
let spread_rise = tpd_rise_5mv - tpd_rise_500mv
let spread_fall = tpd_fall_5mv - tpd_fall_500mv
let spread_ns = (spread_rise + spread_fall + abs(spread_rise - spread_fall)) / 2
let reached_mv = @vlarge[dc] * 1e3
let threshold_mv = $center * 1e3
echo "tpd_5mv_ns = $&tpd_5mv_ns"
echo "spread_ns = $&spread_ns"
echo "overdrive_mv = $&reached_mv"
echo "threshold_mv = $&threshold_mv"
{%- for event in events %}
echo "tpd_{{ event.name }}_ns = $&tpd_{{ event.name }}"
{%- endfor %}
{%- for event in events if event.name.endswith("_5mv") %}
{%- for stage in range(1, stages + 1) %}
echo "stage{{ stage }}_{{ event.name }}_ns = $&stage{{ stage }}_{{ event.name }}_ns"
{%- endfor %}
{%- endfor %}
.endc

.end
