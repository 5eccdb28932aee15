* column_capacitance.sp.j2   bitline capacitances of the extracted column
* ---------------------------------------------------------------------------
{%- set start, ramp, stop = 0.1, 1.0, 1.5 %}
{%- macro sweep(low) %}pwl(0 {vdd} {{ start }}n {vdd} {{ start + ramp }}n {{ low }} {{ stop }}n {{ low }}){% endmacro %}
* The column sits in the read state: word lines, GWL, SAE and WE low and
* both precharges off. Each instance sweeps one line by its own source,
* with every other line held at VDD, and C = Q / dV from the source's
* charge, as the capacitance study does on the segment. A swept global
* line's partner is held by a source of its own, whose charge gives the
* coupling between the two. The local lines are ports that the study added
* to its copy of the netlist, and the bitcells hold the segment bench's
* data.

.lib {{ corner_lib }} mos_{{ process }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}

vsupply  vdd  0  {vdd}
{%- for line in lines %}
v{{ line.node }}  {{ line.node }}  0  {{ sweep(line.low) }}
{%- if line.held %}
v{{ line.held }}  {{ line.held }}  0  {vdd}
{%- endif %}
x{{ line.node }}  {{ line.nodes | join(' ') }} {{ cell }}
.ic {% for net, high in line.stored %}v(x{{ line.node }}.{{ net }})={{ '{vdd}' if high else '0' }} {% endfor %}
{%- endfor %}

* Bench capacitors swept like LBL and like GBL check the method
vcal_lbl  cal_lbl  0  {{ sweep('0') }}
vcal_gbl  cal_gbl  0  {{ sweep(gbl_low) }}
ccal_lbl  cal_lbl  0  {{ cal_ff }}f
ccal_gbl  cal_gbl  0  {{ cal_ff }}f

.options reltol=1e-4 abstol=1e-15 vntol=1e-7
.tran 1p {{ stop }}n 0 {{ step_ps }}p

.control
set num_threads=1
run
{%- for line in lines + calibration %}
meas tran q_{{ line.node }} integ i(v{{ line.node }}) from=0 to={{ stop }}n
let step_{{ line.node }} = v({{ line.node }})[0] - v({{ line.node }})[length(time) - 1]
let {{ line.figure }} = 1e15 * abs(q_{{ line.node }}) / step_{{ line.node }}
{%- endfor %}
{%- for line in lines if line.held %}
meas tran q_{{ line.held }} integ i(v{{ line.held }}) from=0 to={{ stop }}n
let {{ line.coupling }} = 1e15 * abs(q_{{ line.held }}) / step_{{ line.node }}
{%- endfor %}
{%- for line in lines + calibration %}
echo "{{ line.figure }} = $&{{ line.figure }}"
{%- endfor %}
{%- for line in lines if line.held %}
echo "{{ line.coupling }} = $&{{ line.coupling }}"
{%- endfor %}
.endc
.end
