slow supply ramp, vref 3 ms after the ramp, or the released operating point at the same codes

.param slope = 10
.param mag = 3
.param ramp_on = 1
.param ramp_time = 1m
* no ripple: a state that holds at dc is the one to find, and ripple can only shake a part out of it
.param ripple_pp = 0

.csparam released_op = 0
.csparam ramp = {ramp_time}
.csparam step_max = 10u
.csparam supply_v = {vdd}
.csparam core_floor_ua = 0.535

.include cells/vref_top.spice
.include tb/ramp_fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

* every vector that the transient needs is made before the first analysis, in the const plot, or
* kept in a string
.control
set num_threads=1
let stop = ramp + 3.2m
let read_from = ramp + 3m
let run_end = 0
set stop = "$&stop"
set read_from = "$&read_from"

if released_op > 0.5
  alterparam ramp_on = 0
  reset
  let op_core = 0
  let op_s = supply_v
  op
  let op_vref_mv = 1e3*v(vref)
  let op_core = v(core_ua)
  let op_s = v(xdut.xstart.s)
  if op_core < core_floor_ua or op_s > 0.2*supply_v
    echo "error: no released operating point to compare with"
    quit 1
  end
  echo "op_vref_mv = $&op_vref_mv"
  quit 0
end

* ramp from zero
save vref pin core_ua xdut.xstart.s
tran 500n $stop 0 $&step_max
let run_end = time[length(time) - 1]
if run_end < $stop - 1n
  echo "error: transient stopped at $&run_end s"
  quit 1
end

* meas reads the window's ends from strings
let vref_end = -1
let core_end = -1
let s_end = -1
meas tran vref_end avg v(vref) from=$read_from to=$stop
meas tran core_end avg v(core_ua) from=$read_from to=$stop
meas tran s_end avg v(xdut.xstart.s) from=$read_from to=$stop
if vref_end <= 0 | core_end < 0 | s_end < 0
  echo "error: no final vref, core current or start-up state"
  quit 1
end
let vref_end_mv = 1e3*vref_end
echo "vref_end_mv = $&vref_end_mv"
echo "core_end_ua = $&core_end"
echo "start_node_v = $&s_end"
quit 0
.endc
.end
