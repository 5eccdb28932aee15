* read_standin.sp.j2   writes and charge-share reads of the whole column
* ---------------------------------------------------------------------------
{%- macro t(name) %}{{ '%.4f' % marks[name] }}n{% endmacro %}
* Stand-in for the read bench, timed before that bench is written. In each
* segment row 0 is written with a 1 and row 1 with a 0, and row 0 is read;
{%- if preset %}
* here the rows start with that data by .ic instead, and only the reads run.
{%- else %}
* then row 2 is written with a 1 and row 1 is read.
{%- endif %}
{%- if hold_sae %}
* SAE stays low, and the swing is read again as GWL closes, where the share
* has settled.
{%- else %}
* SAE fires at the sense instant of each read and holds the decision to
* the end of the strobe window. The swing is read as SAE starts to rise.
{%- endif %}

vsupply  vdd     0  {vdd}
{%- for name in controls %}
v{{ name.ljust(7) }} {{ name.ljust(7) }} 0  {{ line.pwl(name) }}
{%- endfor %}
{%- for r in range(16) if 'wl%d' % r not in controls %}
vwl{{ r }}{{ ' ' * (5 - (r|string)|length) }}wl{{ r }}{{ ' ' * (5 - (r|string)|length) }}0  0
{%- endfor %}
{%- for name in line.points if name not in controls and not name.startswith('wl') %}
v{{ name.ljust(7) }} {{ name.ljust(7) }} 0  0
{%- endfor %}
* the neighbour's pair, at the levels of a read on that column
vpass    pass    0  {vdd}
vpassx   passx   0  {vdd - {{ swing_v }}}

xcol     {% for r in range(16) %}wl{{ r }} {% endfor %}preb preb gwl0 gwl1 preb_g sae we din dout doutb gbl gblx pass passx vdd 0 {{ cell }}

.ic {% for node, level in initial %}v(xcol.{{ node }})={{ '{vdd}' if level else '0' }} {% endfor %}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.tran 1p {{ '%.4f' % stop }}n 0 {{ step }}

.control
run
let supply = v(vdd)[0]
let pair   = v(gbl) - v(gblx)
let output = v(dout) - v(doutb)
{%- for seg, row, sign in reads %}
meas tran swing{{ seg }}_{{ row }} find pair at={{ t('read%d_%d_swing' % (seg, row)) }}
let swing{{ seg }}_{{ row }}_mv = {{ sign }} * 1000 * swing{{ seg }}_{{ row }}
echo "swing{{ seg }}_{{ row }}_mv = $&swing{{ seg }}_{{ row }}_mv"
{%- if hold_sae %}
meas tran settled{{ seg }}_{{ row }} find pair at={{ t('read%d_%d_share_end' % (seg, row)) }}
let settled{{ seg }}_{{ row }}_mv = {{ sign }} * 1000 * settled{{ seg }}_{{ row }}
echo "settled{{ seg }}_{{ row }}_mv = $&settled{{ seg }}_{{ row }}_mv"
{%- else %}
meas tran out{{ seg }}_{{ row }} find output at={{ t('read%d_%d_decide' % (seg, row)) }}
let decision{{ seg }}_{{ row }} = {{ sign }} * out{{ seg }}_{{ row }} / supply
echo "decision{{ seg }}_{{ row }} = $&decision{{ seg }}_{{ row }}"
{%- endif %}
{%- endfor %}
.endc
.end
