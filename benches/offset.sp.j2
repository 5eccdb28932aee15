* offset.sp.j2   sense-amplifier input offset by input ramp
* ---------------------------------------------------------------------------
{%- macro ramp(name, cycles, rising, lead) %}
alter vlead dc = {{ lead / 1000 }}
delete all
{%- if rising is not none %}
stop when v(decision) {{ '>' if rising else '<' }} {{ decision_level + margin if rising else decision_level - margin }}
{%- endif %}
tran {{ period }}n {{ '%.4f' % stop_ns(cycles) }}n 0 {{ step_ns }}n
let last       = length(time) - 1
let points     = vector(length(time))
let stopped    = time[last] lt {{ '%.4f' % (stop_ns(cycles) - tail / 2) }}e-9
let fired      = floor((time[last] - {{ reset }}e-9) / {{ period }}e-9)
let index      = stopped * (fired - 1) * (fired gt 1) - (1 - stopped)
let trip_mv    = 1000 * (v(first)[0] + index * v(step)[0])
let trip_dout  = 1000 * v(dout)[last]
let trip_doutb = 1000 * v(doutb)[last]
let count      = stopped * (index + 1) + (1 - stopped) * {{ cycles }}
let k = 0
while k < count
  if k eq index
    echo "strobe {{ name }} $&k $&trip_mv $&trip_dout $&trip_doutb"
  else
    let sample      = vecmax((time le ((k + 2) * {{ period }}e-9 - {{ read_ns }}e-9 + 1e-15)) * points)
    let cycle_input = 1000 * (v(inp)[sample] - v(inn)[sample])
    let cycle_dout  = 1000 * v(dout)[sample]
    let cycle_doutb = 1000 * v(doutb)[sample]
    echo "strobe {{ name }} $&k $&cycle_input $&cycle_dout $&cycle_doutb"
  end
  let k = k + 1
end
{%- endmacro %}
* Each cycle resets the latch with SAE low, steps V(INP) - V(INN) about the
* read's common mode and strobes once. The decision is read {{ read_ns }} ns
* before SAE starts to fall: a strobe is high where DOUT then leads DOUTB by
* {{ resolved }} of VDD, and every other strobe, unresolved ones included,
* is low. A rising ramp stops at its first high strobe and a falling one at
* its first low strobe, and that cycle is printed at the stop. The ramp is
* moved by alter rather than alterparam, so nothing is parsed again between
* runs.
{%- if check %}
* Cross-check. Two strobes follow the fine ramps, with the input held
* {{ check_mv }} mV above and below the offset that they give.
{%- endif %}

.param common_mode = {vdd - {{ half_swing_v }}}

vsupply  vdd       0  {vdd}
vsae     sae       0  pwl(
{%- for time, level in line.points['sae'] %}
+ {{ '%.4f' % time }}n {{ '{vdd}' if level else '0' }}
{%- endfor %}
+ )

* Cycle count, and the ramp's first input and step, all in volts. The
* leading strobe is moved by V(LEAD) to the side the ramp starts from.
vcount   count     0  pwl(
{%- for time, k in steps %}
+ {{ '%.4f' % time }}n {{ k }}
{%- endfor %}
+ )
vshape   shape     0  pwl(
{%- for time, level in lead %}
+ {{ '%.4f' % time }}n {{ level }}
{%- endfor %}
+ )
vfirst   first     0  {{ coarse.first_mv / 1000 }}
vstep    step      0  {{ coarse.step_mv / 1000 }}
vlead    lead      0  {{ lead_mv(coarse) / 1000 }}
binp     inp       0  v = common_mode + (v(first) + v(count) * v(step) + v(shape) * v(lead)) / 2
binn     inn       0  v = common_mode - (v(first) + v(count) * v(step) + v(shape) * v(lead)) / 2

* DOUT less DOUTB over VDD, less the level, in a read pulse at the end of
* each counted evaluation, raised by {{ decision_level }}. The pulse skips the
* leading strobe, which starts from the operating point rather than from an
* evaluation. ngspice holds every node to reltol times its level plus
* vntol, which for a node near 0 V is 10 nV. The difference of DOUT and
* DOUTB, each held to about 4.5 uV, cannot meet that near balance, and runs
* stopped on "timestep too small" with trouble at such a node. At
* {{ decision_level }} the node is held to 100 uV.
vread    read      0  pwl(
{%- for time, level in read %}
+ {{ '%.4f' % time }}n {{ level }}
{%- endfor %}
+ )
bdecision decision 0  v = {{ decision_level }} + v(read) * ((v(dout) - v(doutb)) / v(vdd) - {{ resolved }})

* Breakpoints in each reset. The step after each is a backward-Euler step,
* which ends the trapezoidal rule's ringing on the fastest extracted nodes
* before the next evaluation, so that no trace of the last decision
* remains on OUTP and OUTN.
vsettle  settle    0  pwl(
{%- for time, level in settle %}
+ {{ '%.4f' % time }}n {{ level }}
{%- endfor %}
+ )

* The neighbouring column's global pair crosses the amplifier on Metal4 as
* PASS and PASSX. It is held at the levels of a read on that column, one
* line at VDD and the other at VDD less the predicted swing.
vpass    pass      0  {vdd}
vpassx   passx     0  {vdd - {{ 2 * half_swing_v }}}

xdut     inp inn pass passx sae dout doutb vdd 0 sense_amp

* The decision rests on microvolts between DP and DN. At reltol=1e-4 the
* trips moved by up to 1 mV from a run at 1e-5 with 0.1 ns steps, which
* can leave a fine ramp without its trip. At 1e-5 with trtol=30 they kept
* within 0.5 mV of it. The largest step is set by the latch's regeneration
* near balance.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 trtol=30

.control
* Coarse ramp
{{- ramp('coarse', coarse.cycles, true, lead_mv(coarse)) }}
let supply_mv = 1000 * v(vdd)[0]
echo "supply $&supply_mv"

* Medium ramp across the coarse step that tripped
if index gt 0
  let first_v = (trip_mv - {{ medium_below_mv }}) / 1000
  alter vfirst dc = $&first_v
  alter vstep dc = {{ medium.step_mv / 1000 }}
  {{- ramp('medium', medium.cycles, true, lead_mv(medium)) | indent(2) }}

  * Rising fine ramp about the middle of the medium step that tripped,
  * run again wider when it cannot place its trip. A trip kept for a later
  * ramp is held in a variable, since each tran makes a new plot and a
  * vector of the last one is out of reach.
  if index gt 0
    set medium_trip = "$&trip_mv"
    let first_v = ($medium_trip - {{ up_below_mv }}) / 1000
    alter vfirst dc = $&first_v
    alter vstep dc = {{ up.step_mv / 1000 }}
    {{- ramp('up', up.cycles, true, lead_mv(up)) | indent(4) }}
    if index le 0
      let first_v = ($medium_trip - {{ up_wide_below_mv }}) / 1000
      alter vfirst dc = $&first_v
      {{- ramp('up_wide', up_wide.cycles, true, lead_mv(up_wide)) | indent(6) }}
    end

    * Falling fine ramp from above the rising trip, and again wider
    if index gt 0
      set up_trip = "$&trip_mv"
      let first_v = ($up_trip + {{ down_above_mv }}) / 1000
      alter vfirst dc = $&first_v
      alter vstep dc = {{ down.step_mv / 1000 }}
      {{- ramp('down', down.cycles, false, lead_mv(down)) | indent(6) }}
      if index le 0
        let first_v = ($up_trip + {{ down_wide_above_mv }}) / 1000
        alter vfirst dc = $&first_v
        {{- ramp('down_wide', down_wide.cycles, false, lead_mv(down_wide)) | indent(8) }}
      end
{%- if check %}

      * Strobes either side of the offset
      if index gt 0
        let offset_mv = ($up_trip + trip_mv) / 2
        echo "deck_offset_mv = $&offset_mv"
        let above = (offset_mv + {{ check_mv }}) / 1000
        let below = (offset_mv - {{ check_mv }}) / 1000
        set below = "$&below"
        alter vfirst dc = $&above
        alter vstep dc = 0
        {{- ramp('above', 1, none, 0.0) | indent(8) }}
        alter vfirst dc = $below
        {{- ramp('below', 1, none, 0.0) | indent(8) }}
      end
{%- endif %}
    end
  end
end
.endc
.end
