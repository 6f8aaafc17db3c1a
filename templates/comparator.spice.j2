{#- Schematic netlist of the comparator, rendered by `chavra netlist` from design/comparator.toml. -#}
{#- Junctions are given per finger in um2 and um, which the kit's scale option takes to m2 and m,
    and m multiplies them with the finger. -#}
{%- macro fet(name, d, g, s, b, count=none, size=none) -%}
{%- set dev = device[size or name] -%}
{%- set m = count if count is not none else dev.nf -%}
{%- set side = junction(dev.w) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} W={{ dev.w }} L={{ dev.l }} ad={{ side.area }} as={{ side.area }} pd={{ side.perimeter }} ps={{ side.perimeter }} m={{ m }} mult={{ m }}
{%- endmacro -%}
{%- macro res(name, a, b, body) -%}
{%- set dev = device[name] -%}
{%- for segment in range(dev.nf) %}
X{{ name }}_{{ segment }} {{ a if loop.first else name ~ "_" ~ segment }} {{ b if loop.last else name ~ "_" ~ (segment + 1) }} {{ body }} sky130_fd_pr__{{ dev.model }} W={{ dev.w }} L={{ dev.l }} mult=1
{%- endfor %}
{%- endmacro -%}
* comparator, {{ comparator.stages }} preamplifier stages, rendered by chavra netlist from {{ source }}

* front: both input pairs, folded loads, trim sinks
.subckt comparator_front VDD VSS INP INN OUTP OUTN TP TN VBN VTRIM {% for unit in units %}U{{ unit }} {% endfor %}H
{{ fet("MP1", "OUTN", "INP", "TP", "VDD") }}
{{ fet("MP2", "OUTP", "INN", "TP", "VDD") }}
{{ fet("MN1", "Y1", "INP", "TN", "VSS") }}
{{ fet("MN2", "Y2", "INN", "TN", "VSS") }}
{{ fet("MPD1", "Y1", "Y1", "VDD", "VDD") }}
{{ fet("MPD2", "Y2", "Y2", "VDD", "VDD") }}
{{ fet("MPM1", "OUTN", "Y2", "VDD", "VDD") }}
{{ fet("MPM2", "OUTP", "Y1", "VDD", "VDD") }}
{{ fet("MND1", "OUTN", "OUTN", "VSS", "VSS") }}
{{ fet("MND2", "OUTP", "OUTP", "VSS", "VSS") }}
{{ fet("MNB1", "OUTN", "VBN", "VSS", "VSS") }}
{{ fet("MNB2", "OUTP", "VBN", "VSS", "VSS") }}
{%- if "MNX1" in device %}
{{ fet("MNX1", "OUTN", "OUTP", "VSS", "VSS") }}
{{ fet("MNX2", "OUTP", "OUTN", "VSS", "VSS") }}
{%- endif %}
{%- for unit in units %}
{{ fet(trim.unit ~ unit, "U" ~ unit, "VTRIM", "VSS", "VSS", size=trim.unit) }}
{%- endfor %}

* The half sink is two units in series, so it carries half a unit's current.
{{ fet(trim.unit ~ "HA", "HM", "VTRIM", "VSS", "VSS", size=trim.unit) }}
{{ fet(trim.unit ~ "HB", "H", "VTRIM", "HM", "VSS", size=trim.unit) }}
.ends comparator_front

* bias reference
.subckt comparator_bias VDD VSS VBP VBN VBNO VTRIM VSW
{{ fet("MBPA", "NA", "VBP", "VDD", "VDD") }}
{{ fet("MBPB", "VBP", "VBP", "VDD", "VDD") }}
{{ fet("MBNA", "NA", "NA", "VSS", "VSS") }}
{{ fet("MBNB", "VBP", "NA", "NR", "VSS") }}
{{- res("RB", "NR", "VSS", "VSS") }}

* The start-up chain conducts while the reference is off and VBP sits near VDD. At ss,
* -20 C and 1.08 V two NMOS thresholds no longer fit under the supply, so MBK holds VBP
* down while the supply ramps and the PMOS mirror kicks the loop. Note that the chain
* still conducts a little in the running state at ff_rlow.
{{ fet("MBS1", "VBP", "VBP", "NS", "VSS", size="MBS") }}
{{ fet("MBS2", "NS", "NS", "NA", "VSS", size="MBS") }}
{{ fet("MBK", "VSS", "VBP", "VSS", "VSS") }}

* bleed and trim reference diodes
{{ fet("MBPN", "VBN", "VBP", "VDD", "VDD") }}
{{ fet("MBNN", "VBN", "VBN", "VSS", "VSS") }}

* The output stage has a VBN of its own. OUT switching on the shared line moved the
* first-stage bleeds, and a held input near the threshold could then oscillate.
{{ fet("MBPNO", "VBNO", "VBP", "VDD", "VDD", size="MBPN") }}
{{ fet("MBNNO", "VBNO", "VBNO", "VSS", "VSS", size="MBNN") }}
{{ fet("MBPT", "VTRIM", "VBP", "VDD", "VDD") }}
{{ fet("MBNT", "VTRIM", "VTRIM", "VSS", "VSS") }}

* The multiplier current rises with temperature faster than the input gm, so
* the trim diode also takes a share of VGS(MBNC) over RC, which falls with it.
{{ fet("MBPC", "NC", "VBP", "VDD", "VDD") }}
{{ fet("MBNC", "NC", "NV", "VSS", "VSS") }}
{{ fet("MBNF", "NO", "NC", "NV", "VSS") }}
{{- res("RC", "NV", "VSS", "VSS") }}
{{ fet("MBPO", "NO", "NO", "VDD", "VDD") }}
{{ fet("MBPU", "VTRIM", "NO", "VDD", "VDD") }}

* VSW is the VGS of one replica finger of the NMOS pair stacked on a narrow foot
* device, so the tail switch hands over where the NMOS pair can take the tail.
{{ fet("MBPS", "VSW", "VBP", "VDD", "VDD") }}
{{ fet("MBSA", "VSW", "VSW", "NW", "VSS") }}
{{ fet("MBSB", "NW", "VSW", "VSS", "VSS") }}
.ends comparator_bias

* input tail and tail-current switch
.subckt comparator_tail VDD VSS TP TN VBP VSW
{{ fet("MPT", "TP", "VBP", "VDD", "VDD") }}
{{ fet("MPS", "SW", "VSW", "TP", "VDD") }}
{{ fet("MNTD", "SW", "SW", "VSS", "VSS") }}
{{ fet("MNT", "TN", "SW", "VSS", "VSS") }}
.ends comparator_tail

{%- set high = trim.high_sinks %}
{%- set low = "OUTN" if high == "OUTP" else "OUTP" %}
* trim switches: unit k joins TS while the magnitude code is at least k, TRIM4 high steers TS to {{ high }}
.subckt comparator_trim VDD VSS OUTP OUTN {% for unit in units %}U{{ unit }} {% endfor %}H TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL VBP VBNO
{%- for switch in switches %}
{{ fet(switch.name, switch.drain, switch.gate, switch.source, "VSS", size="MTS") }}
{%- endfor %}
{{ fet("MTG1", "TS", "TRIM4", high, "VSS", size="MTG") }}
{{ fet("MTG2", "TS", "TRIM4B", low, "VSS", size="MTG") }}

* CAL switches the half sink onto the side opposite the trim
{{ fet("MTSH", "H", "CAL", "HS", "VSS", size="MTS") }}
{{ fet("MTGH1", "HS", "TRIM4", low, "VSS", size="MTG") }}
{{ fet("MTGH2", "HS", "TRIM4B", high, "VSS", size="MTG") }}

* A TRIM4 or CAL pin still settling at mid-rail would draw crowbar current, so the sign
* inverter is starved by its own bias devices and CAL is pulled down by a bias sink.
{{ fet("MTIPL", "TIP", "VBP", "VDD", "VDD") }}
{{ fet("MTIP", "TRIM4B", "TRIM4", "TIP", "VDD") }}
{{ fet("MTIN", "TRIM4B", "TRIM4", "TIN", "VSS") }}
{{ fet("MTINL", "TIN", "VBNO", "VSS", "VSS") }}
{{ fet("MCPD", "CAL", "VBNO", "VSS", "VSS") }}
.ends comparator_trim

* gain stage
.subckt comparator_stage VDD VSS INP INN OUTP OUTN VBP VBN
{{ fet("MT", "ST", "VBP", "VDD", "VDD", size="MST") }}
{{ fet("MP1", "OUTN", "INP", "ST", "VDD", size="MSP") }}
{{ fet("MP2", "OUTP", "INN", "ST", "VDD", size="MSP") }}
{{ fet("MD1", "OUTN", "OUTN", "VSS", "VSS", size="MSD") }}
{{ fet("MD2", "OUTP", "OUTP", "VSS", "VSS", size="MSD") }}
{{ fet("MB1", "OUTN", "VBN", "VSS", "VSS", size="MSB") }}
{{ fet("MB2", "OUTP", "VBN", "VSS", "VSS", size="MSB") }}
.ends comparator_stage

* Clamp across a stage output. From the far side of the threshold the side of a stage
* without pair current collapses towards VSS, and its recovery sets the delay, so the
* clamp holds it within one NMOS VGS of the other side. At balance it is off.
.subckt comparator_clamp A B VSS
{{ fet("MCL1", "A", "A", "B", "VSS", size="MCL") }}
{{ fet("MCL2", "B", "B", "A", "VSS", size="MCL") }}
.ends comparator_clamp

* output stage
.subckt comparator_output VDD VSS INP INN OUT VBP VBN
{{ fet("MOT", "OT", "VBP", "VDD", "VDD") }}
{{ fet("MOP1", "OD", "INP", "OT", "VDD", size="MOP") }}
{{ fet("MOP2", "OO", "INN", "OT", "VDD", size="MOP") }}
{{ fet("MOL1", "OD", "OD", "VSS", "VSS", size="MOL") }}
{{ fet("MOL2", "OO", "OD", "VSS", "VSS", size="MOL") }}

* Both stages after the mirror are current-limited from the bias, so an input
* held at mid-rail draws no more than the limiter current.
{{ fet("MCP", "OC", "VBP", "VDD", "VDD") }}
{{ fet("MCN", "OC", "OO", "VSS", "VSS") }}

{{ fet("MIPL", "IP", "VBP", "VDD", "VDD") }}
{{ fet("MIP", "OUT", "OC", "IP", "VDD") }}
{{ fet("MIN", "OUT", "OC", "IN", "VSS") }}
{{ fet("MINL", "IN", "VBN", "VSS", "VSS") }}
.ends comparator_output

* top level
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
XBIAS VDD VSS VBP VBN VBNO VTRIM VSW comparator_bias
XTAIL VDD VSS TP TN VBP VSW comparator_tail
XFRONT VDD VSS INP INN S1P S1N TP TN VBN VTRIM {% for unit in units %}U{{ unit }} {% endfor %}H comparator_front
XTRIM VDD VSS S1P S1N {% for unit in units %}U{{ unit }} {% endfor %}H TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL VBP VBNO comparator_trim
{%- for stage in range(2, comparator.stages + 1) %}
XSTAGE{{ stage }} VDD VSS S{{ stage - 1 }}P S{{ stage - 1 }}N S{{ stage }}P S{{ stage }}N VBP VBN comparator_stage
{%- endfor %}
{%- for stage in range(1, comparator.stages + 1) %}
XCLAMP{{ stage }} S{{ stage }}P S{{ stage }}N VSS comparator_clamp
{%- endfor %}
XOUT VDD VSS S{{ comparator.stages }}P S{{ comparator.stages }}N OUT VBP VBNO comparator_output
.ends comparator
