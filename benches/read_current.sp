* read_current.sp   bitcell read current into a bitline held at VDD
* ---------------------------------------------------------------------------
* The cell holds Q low, so BL sinks the current of the access and pull-down
* pair in series, as at the start of a read.

vsupply  vdd  0  {vdd}
vbl      bl   0  {vdd}
xcell    bl vdd vdd q qb vdd 0 bitcell

.nodeset v(q)=0 v(qb)={vdd}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
op
let low_mv = 1000 * v(q)
let cell_current_ua = -1e6 * i(vbl)
echo "cell_current_ua = $&cell_current_ua"
echo "read_low_mv = $&low_mv"
.endc
.end
