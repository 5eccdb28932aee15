* ---------------------------------------------------------------------------
* input_pair.spice.j2   common-centroid NMOS input pair with dummies
* ---------------------------------------------------------------------------
.subckt input_pair INP INN DP DN TAIL VSS
{%- for k in range(fingers) %}
xa{{ k }}      DP INP TAIL VSS sg13_lv_nmos w={{ finger_width }}u l={{ length }}u
{%- endfor %}
{%- for k in range(fingers) %}
xb{{ k }}      DN INN TAIL VSS sg13_lv_nmos w={{ finger_width }}u l={{ length }}u
{%- endfor %}
xdummy0  DP VSS VSS  VSS sg13_lv_nmos w={{ finger_width }}u l={{ length }}u
xdummy1  DP VSS VSS  VSS sg13_lv_nmos w={{ finger_width }}u l={{ length }}u
xdummy2  DN VSS VSS  VSS sg13_lv_nmos w={{ finger_width }}u l={{ length }}u
xdummy3  DN VSS VSS  VSS sg13_lv_nmos w={{ finger_width }}u l={{ length }}u
.ends
