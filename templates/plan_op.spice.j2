* First-stage operating point for chavra plan, tt at {{ temp }} C, inputs tied at each common mode
.lib "{{ library }}" tt
.temp {{ temp }}

{{ netlist }}

XDUT VDD 0 INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 comparator
VDD VDD 0 {{ vdd }}
* Newton from the starting guess never converges on this netlist, so gmin stepping starts at once
.option noopiter
VINP INP 0 {{ common_modes[0] }}
VINN INN 0 {{ common_modes[0] }}
{%- for pin in trim_pins %}
V{{ pin }} {{ pin }} 0 0
{%- endfor %}

.control
{%- for icm in common_modes %}
{%- set point = loop.index0 %}

* common mode {{ icm }} V
alter VINP dc = {{ icm }}
alter VINN dc = {{ icm }}
op
{%- for probe in probes %}
let {{ probe.name }}_{{ point }} = @m.xdut.xfront.x{{ probe.device | lower }}.msky130_fd_pr__{{ probe.model }}[{{ probe.parameter }}]
{%- endfor %}
print {% for probe in probes %}{{ probe.name }}_{{ point }} {% endfor %}>> op_{{ point }}.txt
{%- endfor %}
.endc

.end
