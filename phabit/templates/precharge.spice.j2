* ---------------------------------------------------------------------------
* precharge.spice.j2   bitline precharge and equalise trio
* ---------------------------------------------------------------------------
.subckt {{ name }} BL BLX PREB VDD VSS
xpull_up_bl   BL  PREB VDD VDD sg13_lv_pmos w={{ width }}u l={{ length }}u
xpull_up_blx  BLX PREB VDD VDD sg13_lv_pmos w={{ width }}u l={{ length }}u
xequalise     BL  PREB BLX VDD sg13_lv_pmos w={{ eq_width }}u l={{ length }}u
.ends
