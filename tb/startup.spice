start-up of the whole reference from a 10 us supply ramp with the ripple on

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 20m
.param core_nominal_ua = 1.07
.csparam supply_v = {vdd}
.csparam core_floor_ua = {core_nominal_ua/2}

.include cells/vref_top.spice
.include tb/fixture.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

.control
set num_threads=1

* released operating point, same corner and codes
* a failed op leaves the const plot current, so the sentinels below survive it
let op_vref = -1
let op_s = supply_v
let op_core = 0
op
let op_vref = v(vref)
let op_s = v(xdut.xstart.s)
let op_core = 1e6*(v(xdut.a)/326.7k + (v(xdut.a) - v(xdut.xcore.d2))/214.6k)
set op_vref = "$&op_vref"
set op_s = "$&op_s"
set op_core = "$&op_core"

* ramp from zero
alterparam ramp_on = 1
reset
save vref xdut.a xdut.xcore.d2 xdut.xstart.s
tran 50n 150u 0 100n

* an aborted run still gives meas values, as zeros
let run_end = time[length(time) - 1]
if run_end < 149.9u
  echo startup: transient stopped early
  quit 1
end

* final values over two whole ripple periods
let core = 1e6*(v(xdut.a)/326.7k + (v(xdut.a) - v(xdut.xcore.d2))/214.6k)
let vref_final = -1
let s_final = -1
let core_final = -1
meas tran vref_final avg v(vref) from=130u to=150u
meas tran s_final avg v(xdut.xstart.s) from=130u to=150u
meas tran core_final avg core from=130u to=150u
if vref_final <= 0
  echo startup: no final vref
  quit 1
end
if s_final < 0
  echo startup: no final start-up state
  quit 1
end
if core_final < 0
  echo startup: no final core current
  quit 1
end

* last sample outside the 1% band
let outside = (v(vref) gt 1.01*vref_final) or (v(vref) lt 0.99*vref_final)
let last = length(time) - 1
let outside_at_end = outside[last]
let outside_ever = vecmax(outside)
let settle_us = 1e6*vecmax(outside*time)
let start_released = s_final lt 0.2*supply_v
let core_ua = core_final
echo "start_released = $&start_released"
echo "core_ua = $&core_ua"

if $op_core < core_floor_ua
  echo startup: no released operating point to compare with
  quit 1
end
if $op_s >= 0.2*supply_v
  echo startup: the operating point still injects
  quit 1
end
let start_op_error_pct = 100*abs(vref_final - $op_vref)/$op_vref
echo "start_op_error_pct = $&start_op_error_pct"

* a flat but wrong vref gives no settling time: the run still prints the two figures above, which
* their own rows judge, and leaves settle_us out, so that the startup row has no value there
let settled = 1
if start_released = 0
  echo startup: injector has not released, no settling time
  let settled = 0
end
if start_op_error_pct > 1
  echo startup: final vref is off the released operating point, no settling time
  let settled = 0
end
if outside_at_end > 0 or outside_ever = 0
  echo startup: vref never settles inside the band, no settling time
  let settled = 0
end
if settled = 1
  echo "settle_us = $&settle_us"
end
.endc
.end
