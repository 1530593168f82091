loop 1 cut at pg: the slope tap against node a with pg held from 0 V to 50 mV under the operating point

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 0

.include tb/loops_fixture.spice
.include tb/fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 pg_held vref_top_open
* pg falls from the supply to 0 V in 2 ms, slowly enough that every node follows it, in 20 equal
* pieces whose corners keep the time step short (at tt a single piece stalled the transient)
vhold pg_held 0 dc {vdd} pwl(0 {vdd} {0.05*2m} {0.95*vdd} {0.1*2m} {0.9*vdd} {0.15*2m} {0.85*vdd}
+ {0.2*2m} {0.8*vdd} {0.25*2m} {0.75*vdd} {0.3*2m} {0.7*vdd} {0.35*2m} {0.65*vdd}
+ {0.4*2m} {0.6*vdd} {0.45*2m} {0.55*vdd} {0.5*2m} {0.5*vdd} {0.55*2m} {0.45*vdd}
+ {0.6*2m} {0.4*vdd} {0.65*2m} {0.35*vdd} {0.7*2m} {0.3*vdd} {0.75*2m} {0.25*vdd}
+ {0.8*2m} {0.2*vdd} {0.85*2m} {0.15*vdd} {0.9*2m} {0.1*vdd} {0.95*2m} {0.05*vdd}
+ 2m 0)

* Below its operating point pg can only rise again if ota_p sees the tap above node a, so a part
* whose tap falls under a at some lower pg has a second state there. The nominal code and code 15,
* whose tap sits lowest on the string, are held.
.control
set num_threads=1
compose slope_codes values 8 15
let index = 0
let run_end = 0
while index lt 2
  let slope_code = slope_codes[index]
  alterparam slope = $&slope_code
  reset
  save xdut.tap xdut.a pg_held
  tran 10u 2m 0 10u
  let run_end = time[length(time) - 1]
  if run_end < 2m - 1n
    echo "error: slope $&slope_code, transient stopped at $&run_end s"
    quit 1
  end
  let error = v(xdut.tap) - v(xdut.a)
  let held = v(pg_held)

  * the operating point is taken as the highest pg at which the tap stands 5 mV over a
  let top = vecmax((error ge 5m)*held)
  if top < 0.1
    echo "error: slope $&slope_code, the tap never stands over node a"
    quit 1
  end
  let window = held le top - 50m
  let tap_margin_mv = 1e3*vecmin(error + 10*(1 - window))
  echo "pg_sweep: slope $&slope_code, operating point near pg = $&top V"
  echo "tap_margin_mv = $&tap_margin_mv"
  let index = index + 1
end
quit 0
.endc
.end
