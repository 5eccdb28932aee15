* ---------------------------------------------------------------------------
* transfer_gate.spice.j2   CMOS LBL to GBL transfer gates with GWL inverter
* ---------------------------------------------------------------------------
.subckt transfer_gate LBL LBLX GBL GBLX GWL VDD VSS
xinv_n     gwlb GWL VSS VSS sg13_lv_nmos w={{ inv_n_width }}u l={{ length }}u
xinv_p     gwlb GWL VDD VDD sg13_lv_pmos w={{ inv_p_width }}u l={{ length }}u
xpass_n    LBL  GWL  GBL  VSS sg13_lv_nmos w={{ n_width }}u l={{ length }}u
xpass_p    LBL  gwlb GBL  VDD sg13_lv_pmos w={{ p_width }}u l={{ length }}u
xpass_nx   LBLX GWL  GBLX VSS sg13_lv_nmos w={{ n_width }}u l={{ length }}u
xpass_px   LBLX gwlb GBLX VDD sg13_lv_pmos w={{ p_width }}u l={{ length }}u
.ends
