* segment.sp.j2   write, precharge and charge-share read of one segment
* ---------------------------------------------------------------------------
{%- macro t(name) %}{{ '%.4f' % marks[name] }}n{% endmacro %}
{%- macro pick(result, op, names) %}
let {{ result }} = {{ names[0] }}
{%- for name in names[1:] %}
let {{ result }} = ({{ name }} {{ op }} {{ result }}) * {{ name }} + (1 - ({{ name }} {{ op }} {{ result }})) * {{ result }}
{%- endfor %}
{%- endmacro %}
* Row 0 is written with a 1 and row 1 with a 0, and row 0 is read; then
* row 2 is written with a 1 and row 1 is read. Each read follows a write of
* the opposite data, so the line that the read needs high starts its
* precharge at VSS. Both pairs are precharged before every write and read.
{%- if study %}
* Settle study. Every phase but the sense delay is long, so that the share,
* both precharges and the writes are timed to their final values.
{%- endif %}

vsupply  vdd     0  {vdd}
vpreb    preb    0  {{ line.pwl('preb') }}
vpreb_g  preb_g  0  {{ line.pwl('preb_g') }}
vgwl     gwl     0  {{ line.pwl('gwl') }}
vwe      we      0  {{ line.pwl('we') }}
vdin     din     0  {{ line.pwl('din') }}
{%- for r in range(3) %}
vwl{{ r }}     wl{{ r }}     0  {{ line.pwl('wl%d' % r) }}
{%- endfor %}

xseg     lbl lblx gbl gblx wl0 wl1 wl2
{%- for r in range(3, rows) %} 0{% endfor %} preb gwl vdd 0 segment
xpre_g   gbl gblx preb_g vdd 0 precharge_gbl
xdriver  gbl gblx we din vdd 0 write_driver
cgbl     gbl   0  {{ c_gbl_ff }}f
cgblx    gblx  0  {{ c_gbl_ff }}f

* Every row starts with the opposite of the data written to it
.ic {% for r in range(rows) %}v(xseg.q{{ r }})={{ '{vdd}' if data[r] else '0' }} v(xseg.qb{{ r }})={{ '0' if data[r] else '{vdd}' }} {% endfor %}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.tran 1p {{ '%.4f' % stop }}n 0 5p

.control
run
let supply = v(vdd)[0]

* Swing at each sense instant
let d_one  = v(gbl) - v(gblx)
let d_zero = v(gblx) - v(gbl)
meas tran s_one  find d_one  at={{ t('read0_sense') }}
meas tran s_zero find d_zero at={{ t('read1_sense') }}
let swing_one_mv  = 1000 * s_one
let swing_zero_mv = 1000 * s_zero

* Low local line when the word line closes
meas tran low_read0 find v(lblx) at={{ t('read0_wl_close') }}
meas tran low_read1 find v(lbl)  at={{ t('read1_wl_close') }}
{{- pick('low_worst', 'gt', ['low_read0', 'low_read1']) }}
let lbl_discharged_pct = 100 * (supply - low_worst) / supply

* Line levels at the end of each precharge that follows a write
{%- for k, low, low_g in after_write %}
meas tran lbl_end{{ k }}  find v(lbl)  at={{ t('precharge%d_end' % k) }}
meas tran lblx_end{{ k }} find v(lblx) at={{ t('precharge%d_end' % k) }}
meas tran gbl_end{{ k }}  find v(gbl)  at={{ t('precharge%d_end' % k) }}
meas tran gblx_end{{ k }} find v(gblx) at={{ t('precharge%d_end' % k) }}
{%- endfor %}
{%- set ends = after_write | map(attribute=0) | list %}
{%- set lbl_names = [] %}{% set gbl_names = [] %}
{%- for k in ends %}{% set _ = lbl_names.extend(['lbl_end%d' % k, 'lblx_end%d' % k]) %}{% set _ = gbl_names.extend(['gbl_end%d' % k, 'gblx_end%d' % k]) %}{% endfor %}
{{- pick('lbl_least', 'lt', lbl_names) }}
{{- pick('gbl_least', 'lt', gbl_names) }}
let lbl_precharged_pct = 100 * lbl_least / supply
let gbl_precharged_pct = 100 * gbl_least / supply

echo "swing_one_mv = $&swing_one_mv"
echo "swing_zero_mv = $&swing_zero_mv"
echo "lbl_discharged_pct = $&lbl_discharged_pct"
echo "lbl_precharged_pct = $&lbl_precharged_pct"
echo "gbl_precharged_pct = $&gbl_precharged_pct"
{%- if study %}

* Share settled within 2% of its level at the end of the share phase.
* The last entry into the band from below is measured, and the last
* sample above it is taken too, so that an overshoot is not missed.
let settle_share = 0
{%- for row, diff in ((0, 'd_one'), (1, 'd_zero')) %}
meas tran final{{ row }} find {{ diff }} at={{ t('read%d_share_end' % row) }}
let band_low{{ row }}  = 0.98 * final{{ row }}
let band_high{{ row }} = 1.02 * final{{ row }}
meas tran enter{{ row }} when {{ diff }}=$&band_low{{ row }} cross=last from={{ t('read%d_gwl' % row) }} to={{ t('read%d_share_end' % row) }}
let inside{{ row }} = (time ge {{ marks['read%d_gwl' % row] }}e-9) * (time le {{ marks['read%d_share_end' % row] }}e-9)
let over{{ row }} = vecmax(({{ diff }} gt band_high{{ row }}) * inside{{ row }} * time)
{{- pick('settled%d' % row, 'gt', ['enter%d' % row, 'over%d' % row]) }}
let share{{ row }} = settled{{ row }} - {{ marks['read%d_gwl' % row] }}e-9
{%- endfor %}
{{- pick('share_worst', 'gt', ['share0', 'share1']) }}
let share_ns = 1e9 * share_worst

* The same for the low global line alone. The high line, lifted above VDD
* when the precharge lets go, drifts back by leakage at ff_hot, which moves
* the difference's end value without any charge being shared.
{%- for row, low in ((0, 'gblx'), (1, 'gbl')) %}
meas tran low_end{{ row }} find v({{ low }}) at={{ t('read%d_share_end' % row) }}
let low_band_high{{ row }} = low_end{{ row }} + 0.02 * final{{ row }}
let low_band_low{{ row }}  = low_end{{ row }} - 0.02 * final{{ row }}
meas tran low_enter{{ row }} when v({{ low }})=$&low_band_high{{ row }} cross=last from={{ t('read%d_gwl' % row) }} to={{ t('read%d_share_end' % row) }}
let low_under{{ row }} = vecmax((v({{ low }}) lt low_band_low{{ row }}) * inside{{ row }} * time)
{{- pick('low_settled%d' % row, 'gt', ['low_enter%d' % row, 'low_under%d' % row]) }}
let share_low{{ row }} = low_settled{{ row }} - {{ marks['read%d_gwl' % row] }}e-9
{%- endfor %}
{{- pick('share_low_worst', 'gt', ['share_low0', 'share_low1']) }}
let share_low_ns = 1e9 * share_low_worst

* Local pair's difference as GWL rises, the high line less the low one
meas tran lbl_at0  find v(lbl)  at={{ t('read0_gwl') }}
meas tran lblx_at0 find v(lblx) at={{ t('read0_gwl') }}
meas tran lbl_at1  find v(lbl)  at={{ t('read1_gwl') }}
meas tran lblx_at1 find v(lblx) at={{ t('read1_gwl') }}
let dv_l0_one_mv  = 1000 * (lbl_at0 - lblx_at0)
let dv_l0_zero_mv = 1000 * (lblx_at1 - lbl_at1)
{{- pick('dv_l0_mv', 'lt', ['dv_l0_one_mv', 'dv_l0_zero_mv']) }}

* Precharge of the line that the write left at VSS, to within 1% of VDD
let band_pre = 0.99 * supply
{%- set lbl_pre = [] %}{% set gbl_pre = [] %}
{%- for k, low, low_g in after_write %}{% set _ = lbl_pre.append('lbl_pre%d' % k) %}{% set _ = gbl_pre.append('gbl_pre%d' % k) %}
meas tran lbl_back{{ k }} when v({{ low }})=$&band_pre cross=last from={{ t('precharge%d' % k) }} to={{ t('precharge%d_end' % k) }}
meas tran gbl_back{{ k }} when v({{ low_g }})=$&band_pre cross=last from={{ t('precharge%d' % k) }} to={{ t('precharge%d_end' % k) }}
let lbl_pre{{ k }} = lbl_back{{ k }} - {{ marks['precharge%d' % k] }}e-9
let gbl_pre{{ k }} = gbl_back{{ k }} - {{ marks['precharge%d' % k] }}e-9
{%- endfor %}
{{- pick('lbl_pre_worst', 'gt', lbl_pre) }}
{{- pick('gbl_pre_worst', 'gt', gbl_pre) }}
let lbl_precharge_ns = 1e9 * lbl_pre_worst
let gbl_precharge_ns = 1e9 * gbl_pre_worst

* Written cell's Q and QB crossing after the word line rises
{%- for row in (0, 1, 2) %}
meas tran flip{{ row }} when v(xseg.q{{ row }})=v(xseg.qb{{ row }}) cross=1 from={{ t('write%d' % row) }} to={{ t('write%d_end' % row) }}
let write{{ row }} = flip{{ row }} - {{ marks['write%d' % row] }}e-9
{%- endfor %}
{{- pick('write_worst', 'gt', ['write0', 'write1', 'write2']) }}
let write_ns = 1e9 * write_worst

echo "share_ns = $&share_ns"
echo "share_low_ns = $&share_low_ns"
echo "lbl_precharge_ns = $&lbl_precharge_ns"
echo "gbl_precharge_ns = $&gbl_precharge_ns"
echo "write_ns = $&write_ns"
echo "dv_l0_one_mv = $&dv_l0_one_mv"
echo "dv_l0_zero_mv = $&dv_l0_zero_mv"
echo "dv_l0_mv = $&dv_l0_mv"
{%- endif %}
.endc
.end
