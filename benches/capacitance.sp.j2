* capacitance.sp.j2   bitline capacitances of the cells by charge integration
* ---------------------------------------------------------------------------
{%- set start, ramp, stop = 0.1, 1.0, 1.5 %}
{%- macro sweep(low) %}pwl(0 {vdd} {{ start }}n {vdd} {{ start + ramp }}n {{ low }} {{ stop }}n {{ low }}){% endmacro %}
* Each node is swept by its own source in the read state (word lines low,
* precharge off, GWL low), and C = Q / dV from the source's charge. LBL
* falls from VDD to VSS. GBL falls by 0.4 V, about the shared level, and
* the charge that holds GBLX at VDD meanwhile gives the coupling between
* the two. A 10 fF bench capacitor swept like LBL checks the method.

.param swing_gbl=0.4
vsupply  vdd     0  {vdd}
vlbl     lbl_l   0  {{ sweep('0') }}
vlblx    lblx_x  0  {{ sweep('0') }}
vgbl_s   gbl_s   0  {{ sweep('{vdd - swing_gbl}') }}
vgbl_p   gbl_p   0  {{ sweep('{vdd - swing_gbl}') }}
vgbl_d   gbl_d   0  {{ sweep('{vdd - swing_gbl}') }}
vcal     cal     0  {{ sweep('0') }}
{%- for node in ('gblx_s', 'gblx_p', 'gblx_d') %}
v{{ node }}  {{ node }}  0  {vdd}
{%- endfor %}

xseg_l   lbl_l  vdd    vdd   vdd
{%- for r in range(rows) %} 0{% endfor %} vdd 0 vdd 0 segment
xseg_lx  vdd    lblx_x vdd   vdd
{%- for r in range(rows) %} 0{% endfor %} vdd 0 vdd 0 segment
xseg_g   vdd    vdd    gbl_s gblx_s
{%- for r in range(rows) %} 0{% endfor %} vdd 0 vdd 0 segment
xpre_g   gbl_p  gblx_p vdd   vdd 0 precharge_gbl
* DIN low turns the GBL data device on, which adds its stack node to GBL
xdriver  gbl_d  gblx_d 0     0   vdd 0 write_driver
ccal     cal    0      10f

* The bitcells hold the segment bench's data. Left without a state they sit
* at their metastable point, and once they part the run crawls at
* femtosecond steps; with the opposite line held by its own source the run
* spent over three minutes so.
.ic {% for inst in ('xseg_l', 'xseg_lx', 'xseg_g') %}{% for r in range(rows) %}v({{ inst }}.q{{ r }})={{ '{vdd}' if data[r] else '0' }} v({{ inst }}.qb{{ r }})={{ '0' if data[r] else '{vdd}' }} {% endfor %}{% endfor %}

.options reltol=1e-4 abstol=1e-15 vntol=1e-7
.tran 1p {{ stop }}n 0 2p

.control
run
let supply = v(vdd)[0]
{%- for figure, source, node in (('c_lbl_ff', 'vlbl', 'lbl_l'), ('c_lblx_ff', 'vlblx', 'lblx_x'),
                                  ('c_gbl_segment_ff', 'vgbl_s', 'gbl_s'), ('c_gbl_precharge_ff', 'vgbl_p', 'gbl_p'),
                                  ('c_gbl_driver_ff', 'vgbl_d', 'gbl_d'), ('cal_ff', 'vcal', 'cal')) %}
meas tran q_{{ node }} integ i({{ source }}) from=0 to={{ stop }}n
let step_{{ node }} = v({{ node }})[0] - v({{ node }})[length(time) - 1]
let {{ figure }} = 1e15 * abs(q_{{ node }}) / step_{{ node }}
{%- endfor %}
{%- for figure, source, node in (('c_c_segment_ff', 'vgblx_s', 'gbl_s'), ('c_c_precharge_ff', 'vgblx_p', 'gbl_p'),
                                  ('c_c_driver_ff', 'vgblx_d', 'gbl_d')) %}
meas tran q_{{ source }} integ i({{ source }}) from=0 to={{ stop }}n
let {{ figure }} = 1e15 * abs(q_{{ source }}) / step_{{ node }}
{%- endfor %}
{%- for figure in ('c_lbl_ff', 'c_lblx_ff', 'c_gbl_segment_ff', 'c_gbl_precharge_ff', 'c_gbl_driver_ff',
                   'c_c_segment_ff', 'c_c_precharge_ff', 'c_c_driver_ff', 'cal_ff') %}
echo "{{ figure }} = $&{{ figure }}"
{%- endfor %}
.endc
.end
