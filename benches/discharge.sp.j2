* discharge.sp.j2   full discharge of LBL and LBLX with the word line held open
* ---------------------------------------------------------------------------
{%- macro t(name) %}{{ '%.4f' % marks[name] }}n{% endmacro %}
* Row 0 holds a 0 and discharges LBL, then row 1 holds a 1 and discharges
* LBLX, each with its word line open for {{ window }} ns after a full precharge.
* A line that does not reach 5% of VDD in the window prints crossed = 0 and
* the window as its time, so that a slow sample is counted and not lost.

vsupply  vdd   0  {vdd}
vpreb    preb  0  {{ line.pwl('preb') }}
vwl0     wl0   0  {{ line.pwl('wl0') }}
vwl1     wl1   0  {{ line.pwl('wl1') }}

xseg     lbl lblx vdd vdd wl0 wl1
{%- for r in range(2, rows) %} 0{% endfor %} preb 0 vdd 0 segment

* Rows get their data from initial conditions rather than a write, so that
* a write slowed by mismatch cannot change the time measured.
.ic v(xseg.q0)=0 v(xseg.qb0)={vdd} v(xseg.q1)={vdd} v(xseg.qb1)=0 {% for r in range(2, rows) %}v(xseg.q{{ r }})={vdd} v(xseg.qb{{ r }})=0 {% endfor %}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.tran 1p {{ '%.4f' % stop }}n 0 5p

.control
run
let supply = v(vdd)[0]
let threshold = 0.05 * supply

{%- for row, bitline in ((0, 'lbl'), (1, 'lblx')) %}

* {{ bitline | upper }} to 5% of VDD after WL{{ row }} rises
let inside{{ row }} = (time ge {{ marks['wl%d' % row] }}e-9) * (time le {{ marks['wl%d_end' % row] }}e-9)
let lowest{{ row }} = vecmin(v({{ bitline }}) + 10 * (1 - inside{{ row }}))
if lowest{{ row }} lt threshold
  meas tran fall{{ row }} when v({{ bitline }})=$&threshold fall=1 from={{ t('wl%d' % row) }} to={{ t('wl%d_end' % row) }}
  let time{{ row }} = fall{{ row }} - {{ marks['wl%d' % row] }}e-9
  let crossed{{ row }} = 1
else
  let time{{ row }} = {{ window }}e-9
  let crossed{{ row }} = 0
end
{%- endfor %}

let slower = (time1 gt time0) * time1 + (1 - (time1 gt time0)) * time0
let discharge_ns = 1e9 * slower
let crossed = crossed0 * crossed1
echo "discharge_ns = $&discharge_ns"
echo "crossed = $&crossed"
.endc
.end
