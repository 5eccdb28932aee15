* ---------------------------------------------------------------------------
* bitcell.spice.j2   6T SRAM bitcell
* ---------------------------------------------------------------------------
.subckt bitcell BL BLX WL Q QB VDD VSS
xpull_down1  Q   QB VSS VSS sg13_lv_nmos w={{ pd_width }}u l={{ pd_length }}u
xpull_up1    Q   QB VDD VDD sg13_lv_pmos w={{ pu_width }}u l={{ pu_length }}u
xaccess1     BL  WL Q   VSS sg13_lv_nmos w={{ pg_width }}u l={{ pg_length }}u
xpull_down2  QB  Q  VSS VSS sg13_lv_nmos w={{ pd_width }}u l={{ pd_length }}u
xpull_up2    QB  Q  VDD VDD sg13_lv_pmos w={{ pu_width }}u l={{ pu_length }}u
xaccess2     BLX WL QB  VSS sg13_lv_nmos w={{ pg_width }}u l={{ pg_length }}u
.ends
