* ---------------------------------------------------------------------------
* segment.spice.j2   local bitline pair of 8 bitcells
* ---------------------------------------------------------------------------
.subckt segment LBL LBLX GBL GBLX
{%- for r in range(rows) %} WL{{ r }}{% endfor %} PREB GWL VDD VSS
xgate  LBL LBLX GBL GBLX GWL VDD VSS transfer_gate
xpre   LBL LBLX PREB VDD VSS precharge
{%- for r in range(rows) %}
xcell{{ r }}  LBL LBLX WL{{ r }} q{{ r }} qb{{ r }} VDD VSS bitcell
{%- endfor %}
.ends
