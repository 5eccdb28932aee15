* discharge_check.sp.j2   LBL discharge time from the DC read current
* ---------------------------------------------------------------------------
* A second way to the discharge study's time. The extracted bitcell holds
* Q low with its word line at VDD, and a DC sweep takes its bitline from
* VDD down to 5% of VDD. The time for a line of capacitance C to fall
* that far is C times the integral of dV / I(V), by the trapezoid rule.

.lib {{ corner_lib }} mos_{{ process }}
.temp {{ temp }}
.include {{ cell_file }}

vsupply  vdd  0  {{ vdd }}
vbl      bl   0  {{ vdd }}
xcell    bl vdd vdd q qb vdd 0 bitcell

.nodeset v(q)=0 v(qb)={{ vdd }}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
dc vbl {{ vdd }} {{ 0.05 * vdd }} {{ -step }}
let current = -i(vbl)
let points = length(current)
let span = v(bl)[0] - v(bl)[points - 1]
let inverse = 1 / current
let integral = (span / (points - 1)) * (mean(inverse) * points - (inverse[0] + inverse[points - 1]) / 2)
let discharge_ns = 1e9 * {{ c_lbl }} * integral
let first_ua = 1e6 * current[0]
let last_ua = 1e6 * current[points - 1]
let span_mv = 1000 * span
echo "discharge_ns = $&discharge_ns"
echo "first_ua = $&first_ua"
echo "last_ua = $&last_ua"
echo "span_mv = $&span_mv"
.endc
.end
