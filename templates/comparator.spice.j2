{#- Schematic netlist of the comparator, rendered by `chavra netlist` from design/comparator.toml. -#}
{%- macro fet(name, d, g, s, b, count=none, size=none) -%}
{%- set dev = device[size or name] -%}
{%- set m = count if count is not none else dev.nf -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.model }} W={{ dev.w }} L={{ dev.l }} m={{ m }} mult={{ m }}
{%- endmacro -%}
* comparator, {{ comparator.stages }} preamplifier stages, rendered by chavra netlist from {{ source }}

* front: both input pairs, folded loads, trim sinks
.subckt comparator_front VDD VSS INP INN OUTP OUTN TP TN VBN VTRIM T0 T1 T2 T3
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
{%- for bit in range(trim.bits) %}
{{ fet(trim.unit ~ bit, "T" ~ bit, "VTRIM", "VSS", "VSS", count=2 ** bit, size=trim.unit) }}
{%- endfor %}
.ends comparator_front
