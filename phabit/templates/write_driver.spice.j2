* ---------------------------------------------------------------------------
* write_driver.spice.j2   NMOS pull-downs on the global pair
* ---------------------------------------------------------------------------
* DIN high writes a 1, so GBLX is pulled low; DIN low pulls GBL low.
.subckt write_driver GBL GBLX WE DIN VDD VSS
xinv_n     dinb DIN VSS VSS sg13_lv_nmos w={{ inv_n_width }}u l={{ length }}u
xinv_p     dinb DIN VDD VDD sg13_lv_pmos w={{ inv_p_width }}u l={{ length }}u
xenable    gbl_stack  WE   VSS        VSS sg13_lv_nmos w={{ width }}u l={{ length }}u
xdata      GBL        dinb gbl_stack  VSS sg13_lv_nmos w={{ width }}u l={{ length }}u
xenable_x  gblx_stack WE   VSS        VSS sg13_lv_nmos w={{ width }}u l={{ length }}u
xdata_x    GBLX       DIN  gblx_stack VSS sg13_lv_nmos w={{ width }}u l={{ length }}u
.ends
