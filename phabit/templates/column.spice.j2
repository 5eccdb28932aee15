* ---------------------------------------------------------------------------
* column.spice.j2   16-row charge-share read column
* ---------------------------------------------------------------------------
* PASS and PASSX are the neighbouring column's global pair, which crosses
* this column's sense amplifier on Metal4 and meets no device.
.subckt {{ name }}
{%- for r in range(segments * rows) %} WL{{ r }}{% endfor %}
{%- for s in range(segments) %} PREB_L{{ s }}{% endfor %}
{%- for s in range(segments) %} GWL{{ s }}{% endfor %} PREB_G SAE WE DIN DOUT DOUTB GBL GBLX PASS PASSX VDD VSS
{%- for s in range(segments) %}
xseg{{ s }}   lbl{{ s }} lblx{{ s }} GBL GBLX
{%- for r in range(s * rows, (s + 1) * rows) %} WL{{ r }}{% endfor %} PREB_L{{ s }} GWL{{ s }} VDD VSS segment
{%- endfor %}
xpre    GBL GBLX PREB_G VDD VSS precharge_gbl
xwrite  GBL GBLX WE DIN VDD VSS write_driver
xsense  GBL GBLX PASS PASSX SAE DOUT DOUTB VDD VSS sense_amp
.ends
