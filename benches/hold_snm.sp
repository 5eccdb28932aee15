* hold_snm.sp   hold butterfly of the bitcell, WL at VSS
* ---------------------------------------------------------------------------
* The same two forced copies as the read butterfly, with the access devices
* off, so each inverter is seen with only its own leakage load.

vsupply  vdd  0  {vdd}
vsweep   s    0  0

xcopy_a  vdd vdd 0 s      out_a  vdd 0 bitcell
xcopy_b  vdd vdd 0 out_b  s      vdd 0 bitcell

.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.dc vsweep 0 {vdd} 0.001

.control
set wr_singlescale
run
wrdata butterfly.txt v(out_a) v(out_b)
.endc
.end
