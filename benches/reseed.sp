* reseed   a run keeps its mismatch draw across reset and alterparam
* ---------------------------------------------------------------------------
* The read bench's offset search re-runs the same sample after reset and
* alterparam. This deck holds that the draw survives both: the half-selected
* cell's output at a mid-rail input moves by tens of millivolts between
* samples, and it must not move within one.

.param probe_step=1
vsupply  vdd  0  {vdd}
vsweep   s    0  {0.42 * vdd / 0.9}
xcopy_a  vdd vdd vdd s out_a vdd 0 bitcell

.control
op
let level = v(out_a)
set first = "$&level"
reset
op
let level = v(out_a)
set second = "$&level"
alterparam probe_step=2
reset
op
let level = v(out_a)
let drift = 1e6 * max(abs($first - $second), abs($first - level))
echo "drift_uv = $&drift"
let level_mv = 1000 * level
echo "level_mv = $&level_mv"
.endc
.end
