* snm_noise.sp.j2   read SNM by series noise sources
* ---------------------------------------------------------------------------
* Each copy of the cell starts in its held state and vn is swept up until
* the held branch folds and the cell flips. Copy low holds Q low, and copy
* high holds Q high with the control port driven at -vn.

.lib {{ corner_lib }} mos_{{ process }}
.temp {{ temp }}
.include {{ cell_file }}

vsupply  vdd  0  {{ vdd }}

* Q held low
vnoise_low   vn_low   0  0
xlow   vdd vdd {{ wl_node }} q_low  qb_low  vdd 0 vn_low  {{ cell }}

* Q held high
vnoise_high  vn_high  0  0
einvert      vn_high_negative 0 vn_high 0 -1
xhigh  vdd vdd {{ wl_node }} q_high qb_high vdd 0 vn_high_negative {{ cell }}

* The nodesets choose the held state at vn = 0, since the bare operating
* point of a symmetric cell may settle on the metastable point.
.nodeset v(q_low)=0 v(qb_low)={{ vdd }} v(q_high)={{ vdd }} v(qb_high)=0
.options reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
dc vnoise_low 0 {{ stop }} {{ step }}
wrdata {{ low_file }} v(q_low) v(qb_low)
dc vnoise_high 0 {{ stop }} {{ step }}
wrdata {{ high_file }} v(q_high) v(qb_high)
.endc
.end
