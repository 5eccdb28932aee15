* snm.sp   read butterfly of the bitcell, both bitlines and WL at VDD
* ---------------------------------------------------------------------------
* Copy A has Q forced by the sweep and gives QB = fa(Q); copy B has QB
* forced and gives Q = fb(QB). Forcing one node of an intact cell overrides
* its driving inverter, so the other inverter is seen with its access device.

vsupply  vdd  0  {vdd}
vsweep   s    0  0

xcopy_a  vdd vdd vdd s      out_a  vdd 0 bitcell
xcopy_b  vdd vdd vdd out_b  s      vdd 0 bitcell

.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.dc vsweep 0 {vdd} 0.001

.control
set wr_singlescale
run
wrdata butterfly.txt v(out_a) v(out_b)
.endc
.end
