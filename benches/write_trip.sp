* write_trip.sp   BL level at which a write flips the bitcell
* ---------------------------------------------------------------------------
* The cell starts with Q high, WL and BLX at VDD, and BL is lowered until Q
* and QB cross. A cell that never flips voids the run.

vsupply  vdd  0  {vdd}
vbl      bl   0  {vdd}
xcell    bl vdd vdd q qb vdd 0 bitcell

.nodeset v(q)={vdd} v(qb)=0
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.dc vbl {vdd} 0 -0.001

.control
run
meas dc trip find v(bl) when v(q)=v(qb)
let write_trip_mv = 1000 * trip
echo "write_trip_mv = $&write_trip_mv"
.endc
.end
