* delay testbench of the comparator: 5 mV and 500 mV overdrive from 100 mV on the far side
{#- D is the input difference, and the gains of EP and EN share it between INP and INN. The
    symmetric drive puts half on each input. The inp and inn drives put all of it on one input and
    hold the other at the common mode, as a threshold detector holds its reference. Each drive has
    its own threshold search and transient, and those of the inp and inn drives search within the
    bracket about the symmetric threshold. #}
{#- Events, each from {{ start }} V on the far side of the threshold: rising 5 mV, falling 5 mV,
    and in the symmetric drive also rising 500 mV and falling 500 mV. The large overdrive is cut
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
{#- The greatest of the named delays, taken by comparison so that it equals one of them exactly #}
{%- macro greatest(result, names) %}
let {{ result }} = $tpd_{{ names[0] }}
set {{ result }}_edge = tpd_{{ names[0] }}_ns
{%- for name in names[1:] %}
if $tpd_{{ name }} > {{ result }}
  let {{ result }} = $tpd_{{ name }}
  set {{ result }}_edge = tpd_{{ name }}_ns
end
{%- endfor %}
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
{%- for drive in drives %}
{%- set suffix = drive.suffix %}

* {{ drive.name }} drive
alter ep gain = {{ drive.inp }}
alter en gain = {{ -drive.inn }}
{%- if loop.first %}
set below = "-{{ start }}"
set above = "{{ start }}"
{%- else %}
let level = $center - {{ bracket }}
set below = "$&level"
let level = $center + {{ bracket }}
set above = "$&level"
{%- endif %}
alter vth dc = $above
op
{{- require("v(out) > $high", "delay: OUT is not high with the input $above V above zero in the " ~ drive.name ~ " drive") }}
alter vth dc = $below
op
{{- require("v(out) < $low", "delay: OUT is not low with the input $below V above zero in the " ~ drive.name ~ " drive") }}

* threshold by bisection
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
{{- require("gap < " ~ coarse, "delay: the threshold search of the " ~ drive.name ~ " drive did not close within " ~ bisections ~ " steps") }}
let center = ($below + $above) / 2
set center{{ suffix }} = "$&center"
{%- if loop.first %}
{{- require("abs($center) <= " ~ margin, "delay: the threshold $center V is beyond the " ~ margin ~ " V that the rail limit allows for") }}
{%- endif %}
alter vth dc = $center{{ suffix }}

tran {{ step }} {{ drive.stop }} 0 {{ max_step }}
let overdrive = v(d) - v(t)
let error = vecmax(abs(v(inp) - v(cm) - {{ drive.inp }} * v(d)))
{{- require("error < " ~ share_error, "delay: INP does not follow the " ~ drive.name ~ " drive") }}
let error = vecmax(abs(v(cm) - v(inn) - {{ drive.inn }} * v(d)))
{{- require("error < " ~ share_error, "delay: INN does not follow the " ~ drive.name ~ " drive") }}
{%- for stage in range(1, stages + 1) %}
let stage{{ stage }} = v(xdut.s{{ stage }}p) - v(xdut.s{{ stage }}n)
{%- endfor %}
{%- for event in drive.events %}
{%- set label = event.label %}

* {{ event.name }} in the {{ drive.name }} drive
meas tran level_{{ label }} find v(out) at={{ event.time }}
{{- require("level_" ~ label ~ (" < $low" if event.edge == "rise" else " > $high"), "delay: OUT is not settled before the " ~ label ~ " event") }}
meas tran in_{{ label }} when overdrive=0 {{ event.edge }}=1 td={{ event.time }}
meas tran out_{{ label }} when v(out)=$half {{ event.edge }}=1 td={{ event.time }}
meas tran end_{{ label }} find v(out) at={{ event.end }}
{{- require("end_" ~ label ~ (" > $high" if event.edge == "rise" else " < $low"), "delay: OUT is not settled after the " ~ label ~ " event") }}
let tpd_{{ label }} = (out_{{ label }} - in_{{ label }}) * 1e9
set tpd_{{ label }} = "$&tpd_{{ label }}"
{%- if event.name.endswith("_5mv") %}

* time from the input crossing to each stage output crossing balance
{%- for stage in range(1, stages + 1) %}
meas tran balance_{{ stage }}_{{ label }} when stage{{ stage }}=0 {{ event.edge }}=1 td={{ event.time }}
let stage{{ stage }}_{{ label }}_ns = (balance_{{ stage }}_{{ label }} - in_{{ label }}) * 1e9
set stage{{ stage }}_{{ label }}_ns = "$&stage{{ stage }}_{{ label }}_ns"
{%- endfor %}
{%- endif %}
{%- endfor %}
{%- endfor %}

* worst 5 mV edge, of the symmetric drive and of all drives
{{- greatest("tpd_5mv_symmetric_ns", drives[0].small) }}
{{- greatest("tpd_5mv_ns", drives | sum(attribute="small", start=[])) }}
let spread_rise = $tpd_rise_5mv - $tpd_rise_500mv
let spread_fall = $tpd_fall_5mv - $tpd_fall_500mv
let spread_ns = (spread_rise + spread_fall + abs(spread_rise - spread_fall)) / 2
let reached_mv = @vlarge[dc] * 1e3
echo "tpd_5mv_ns = $&tpd_5mv_ns"
echo "worst 5 mV edge: $tpd_5mv_ns_edge"
echo "tpd_5mv_symmetric_ns = $&tpd_5mv_symmetric_ns"
echo "spread_ns = $&spread_ns"
echo "overdrive_mv = $&reached_mv"
{%- for drive in drives %}
let level = $center{{ drive.suffix }} * 1e3
echo "threshold{{ drive.suffix }}_mv = $&level"
{%- endfor %}
{%- for drive in drives %}
{%- for event in drive.events %}
echo "tpd_{{ event.label }}_ns = $tpd_{{ event.label }}"
{%- endfor %}
{%- endfor %}
{%- for drive in drives %}
{%- for event in drive.events if event.name.endswith("_5mv") %}
{%- for stage in range(1, stages + 1) %}
echo "stage{{ stage }}_{{ event.label }}_ns = $stage{{ stage }}_{{ event.label }}_ns"
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc

.end
