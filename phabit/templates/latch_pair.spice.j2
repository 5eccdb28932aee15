* ---------------------------------------------------------------------------
* latch_pair.spice.j2   cross-coupled inverter pair of the sense amplifier
* ---------------------------------------------------------------------------
.subckt latch_pair OUTP OUTN SP SN VDD VSS
xn_p_1          OUTP OUTN SP  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xn_p_2          OUTP OUTN SP  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xn_n_1          OUTN OUTP SN  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xn_n_2          OUTN OUTP SN  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xp_p_1          OUTP OUTN VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xp_p_2          OUTP OUTN VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xp_n_1          OUTN OUTP VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xp_n_2          OUTN OUTP VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xn_p_dummy_low  SP   VSS  SP  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xn_p_dummy_high SP   VSS  SP  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xn_n_dummy_low  SN   VSS  SN  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xn_n_dummy_high SN   VSS  SN  VSS sg13_lv_nmos w={{ n_finger }}u l={{ length }}u
xp_p_dummy_low  VDD  VDD  VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xp_p_dummy_high VDD  VDD  VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xp_n_dummy_low  VDD  VDD  VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
xp_n_dummy_high VDD  VDD  VDD VDD sg13_lv_pmos w={{ p_finger }}u l={{ length }}u
.ends
