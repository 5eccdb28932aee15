* ---------------------------------------------------------------------------
* bitcell_array.spice.j2   bitcell tile of rows by columns
* ---------------------------------------------------------------------------
.subckt bitcell_array
{%- for c in range(columns) %} BL{{ c }} BLX{{ c }}{% endfor %}
{%- for r in range(rows) %} WL{{ r }}{% endfor %} VDD VSS
{%- for r in range(rows) %}{% for c in range(columns) %}
xcell{{ r }}_{{ c }}  BL{{ c }} BLX{{ c }} WL{{ r }} q{{ r }}_{{ c }} qb{{ r }}_{{ c }} VDD VSS bitcell
{%- endfor %}{% endfor %}
.ends
