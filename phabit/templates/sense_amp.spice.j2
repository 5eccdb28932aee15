* ---------------------------------------------------------------------------
* sense_amp.spice.j2   StrongARM latch sense amplifier
* ---------------------------------------------------------------------------
* PASS and PASSX are the neighbouring column's global pair, which crosses
* the amplifier on Metal4 and meets no device of it.
.subckt sense_amp INP INN PASS PASSX SAE DOUT DOUTB VDD VSS
xpair      INP INN DP DN TAIL VSS input_pair
xlatch     OUTP OUTN DP DN VDD VSS latch_pair
{%- for k in range(tail_fingers) %}
xtail{{ k }}     TAIL SAE VSS VSS sg13_lv_nmos w={{ tail_finger }}u l={{ length }}u
{%- endfor %}
xreset_op  OUTP SAE VDD VDD sg13_lv_pmos w={{ reset_width }}u l={{ length }}u
xreset_on  OUTN SAE VDD VDD sg13_lv_pmos w={{ reset_width }}u l={{ length }}u
xreset_dp  DP   SAE VDD VDD sg13_lv_pmos w={{ reset_width }}u l={{ length }}u
xreset_dn  DN   SAE VDD VDD sg13_lv_pmos w={{ reset_width }}u l={{ length }}u
xout_n     DOUT  OUTP VSS VSS sg13_lv_nmos w={{ inv_n_width }}u l={{ length }}u
xout_p     DOUT  OUTP VDD VDD sg13_lv_pmos w={{ inv_p_width }}u l={{ length }}u
xoutb_n    DOUTB OUTN VSS VSS sg13_lv_nmos w={{ inv_n_width }}u l={{ length }}u
xoutb_p    DOUTB OUTN VDD VDD sg13_lv_pmos w={{ inv_p_width }}u l={{ length }}u
.ends
