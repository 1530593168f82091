start-up of the whole reference from a 10 us supply ramp with the ripple on, at the nominal and the corner trim codes

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 20m

.csparam supply_v = {vdd}
.csparam core_floor_ua = 0.535

.include cells/vref_top.spice
.include tb/fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose slope_codes values 8 0 0 15 15
compose mag_codes values 13 0 31 0 31
let index = 0
while index lt 5
  let slope_code = slope_codes[index]
  let mag_code = mag_codes[index]
  alterparam slope = $&slope_code
  alterparam mag = $&mag_code
  set codes = "slope $&slope_code mag $&mag_code"

  * released operating point, same corner and codes
  * a failed op leaves the const plot current, so the sentinels below survive it
  alterparam ramp_on = 0
  reset
  let op_vref = -1
  let op_s = supply_v
  let op_core = 0
  op
  let op_vref = v(vref)
  let op_s = v(xdut.xstart.s)
  let op_core = 1e6*(v(xdut.a)/336.05k + (v(xdut.a) - v(xdut.xcore.d2))/463.7k)
  set op_vref = "$&op_vref"
  set op_s = "$&op_s"
  set op_core = "$&op_core"

  * ramp from zero
  alterparam ramp_on = 1
  reset
  save vref pin xdut.a xdut.xcore.d2 xdut.xstart.s
  tran 50n 150u 0 100n

  * an aborted run still gives meas values, as zeros
  let run_end = time[length(time) - 1]
  if run_end < 149.9u
    echo "error: $codes, transient stopped early"
    quit 1
  end

  * final values over two whole ripple periods
  let core = 1e6*(v(xdut.a)/336.05k + (v(xdut.a) - v(xdut.xcore.d2))/463.7k)
  let vref_final = -1
  let s_final = -1
  let core_final = -1
  meas tran vref_final avg v(vref) from=130u to=150u
  meas tran s_final avg v(xdut.xstart.s) from=130u to=150u
  meas tran core_final avg core from=130u to=150u
  if vref_final <= 0 | s_final < 0 | core_final < 0
    echo "error: $codes, no final vref, start-up state or core current"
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
    echo "error: $codes, no released operating point to compare with"
    quit 1
  end
  let op_released = $op_s lt 0.2*supply_v
  echo "op_released = $&op_released"
  let start_op_error_pct = 100*abs(vref_final - $op_vref)/$op_vref
  echo "start_op_error_pct = $&start_op_error_pct"

  * a flat but wrong vref gives no settling time: the run still prints the two figures above, which
  * their own rows judge, and leaves settle_us out, so that the startup row has no value there
  let settled = 1
  if start_released = 0
    echo "startup: $codes, injector has not released, no settling time"
    let settled = 0
  end
  if start_op_error_pct > 1
    echo "startup: $codes, final vref is off the released operating point, no settling time"
    let settled = 0
  end
  if outside_at_end > 0 or outside_ever = 0
    echo "startup: $codes, vref never settles inside the band, no settling time"
    let settled = 0
  end
  if settled = 1
    echo "settle_us = $&settle_us"
  end

  * waveform of the nominal codes for the datasheet, on the 50 ns grid of the run
  if index eq 0
    set tran_plot = $curplot
    linearize vref pin
    wrdata startup_nominal.dat vref pin
    setplot $tran_plot
  end
  let index = index + 1
end
quit 0
.endc
.end
