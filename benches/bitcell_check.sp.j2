* bitcell_check.sp.j2   transient checks of write trip and read current
* ---------------------------------------------------------------------------
* Two copies start with Q high and write through BL held just below and
* just above the signed-off trip level. A third discharges a large BL
* capacitor, whose fall rate gives the read current as C dV / dt.

.lib {{ corner_lib }} mos_{{ process }}
.temp {{ temp }}
.include {{ cell_file }}

vsupply  vdd      0  {{ vdd }}
vbl_low  bl_low   0  {{ below_trip }}
vbl_high bl_high  0  {{ above_trip }}
xbelow   bl_low  vdd vdd q_below qb_below vdd 0 bitcell
xabove   bl_high vdd vdd q_above qb_above vdd 0 bitcell

cbl      bl_read  0  {{ c_bitline }}
xread    bl_read vdd vdd q_read qb_read vdd 0 bitcell

.ic v(q_below)={{ vdd }} v(qb_below)=0 v(q_above)={{ vdd }} v(qb_above)=0
.ic v(q_read)=0 v(qb_read)={{ vdd }} v(bl_read)={{ vdd }}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.tran 1p {{ stop }} 0 1p

.control
set num_threads=1
run
meas tran start_time when v(bl_read)={{ vdd - settle }} fall=1
meas tran end_time when v(bl_read)={{ vdd - settle - drop }} fall=1
let fall_time = end_time - start_time
let below_q_mv = 1000 * (v(q_below)[length(time) - 1] - v(qb_below)[length(time) - 1])
let above_q_mv = 1000 * (v(q_above)[length(time) - 1] - v(qb_above)[length(time) - 1])
let discharge_ua = 1e6 * {{ c_bitline }} * {{ drop }} / fall_time
echo "below_q_mv = $&below_q_mv"
echo "above_q_mv = $&above_q_mv"
echo "discharge_ua = $&discharge_ua"
.endc
.end
