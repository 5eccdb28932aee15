* ---------------------------------------------------------------------------
* write_driver_check.sp.j2   write polarity of the schematic driver
* ---------------------------------------------------------------------------
* Three drivers start with both lines precharged and floating on their
* capacitors. WE rises on two of them, with DIN high on one and low on the
* other, and stays low on the third. Each line is probed a set time after
* WE reaches half of VDD.

.lib {{ corner_lib }} mos_{{ process }}
.temp {{ temp }}
{{ cell_netlist }}

vsupply  vdd     0  {{ vdd }}
vdin_hi  din_hi  0  {{ vdd }}
vdin_lo  din_lo  0  0
vwe_off  we_off  0  0
vwe      we      0  pwl(0 0 {{ we_delay }} 0 {{ we_delay + we_edge }} {{ vdd }})

xone   gbl_one  gblx_one  we     din_hi vdd 0 write_driver
xzero  gbl_zero gblx_zero we     din_lo vdd 0 write_driver
xidle  gbl_idle gblx_idle we_off din_hi vdd 0 write_driver
cgbl_one   gbl_one   0  {{ c_line }}
cgblx_one  gblx_one  0  {{ c_line }}
cgbl_zero  gbl_zero  0  {{ c_line }}
cgblx_zero gblx_zero 0  {{ c_line }}
cgbl_idle  gbl_idle  0  {{ c_line }}
cgblx_idle gblx_idle 0  {{ c_line }}

.ic v(gbl_one)={{ vdd }} v(gblx_one)={{ vdd }} v(gbl_zero)={{ vdd }} v(gblx_zero)={{ vdd }}
.ic v(gbl_idle)={{ vdd }} v(gblx_idle)={{ vdd }}
.options reltol=1e-4 abstol=1e-12 vntol=1e-7
.tran 1p {{ stop }} 0 2p

.control
set num_threads=1
run
let probe = {{ we_delay + we_edge / 2 + window }}
meas tran gbl_one_v   find v(gbl_one)   at=$&probe
meas tran gblx_one_v  find v(gblx_one)  at=$&probe
meas tran gbl_zero_v  find v(gbl_zero)  at=$&probe
meas tran gblx_zero_v find v(gblx_zero) at=$&probe
meas tran gbl_idle_v  find v(gbl_idle)  at=$&probe
meas tran gblx_idle_v find v(gblx_idle) at=$&probe
let gbl_one_mv = 1000 * gbl_one_v
let gblx_one_mv = 1000 * gblx_one_v
let gbl_zero_mv = 1000 * gbl_zero_v
let gblx_zero_mv = 1000 * gblx_zero_v
let gbl_idle_mv = 1000 * gbl_idle_v
let gblx_idle_mv = 1000 * gblx_idle_v
echo "gbl_one_mv = $&gbl_one_mv"
echo "gblx_one_mv = $&gblx_one_mv"
echo "gbl_zero_mv = $&gbl_zero_mv"
echo "gblx_zero_mv = $&gblx_zero_mv"
echo "gbl_idle_mv = $&gbl_idle_mv"
echo "gblx_idle_mv = $&gblx_idle_mv"
.endc
.end
