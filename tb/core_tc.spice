vref_core temperature sweep at the diode's own current
* the mirror gate is solved at each temperature so that the slope tap equals node a, which is
* what loop 1 does, and the diode slopes are then read at the current the core really sets

.param slope = 8
.param mag = 13

vdd vdd 0 dc {vdd}
vpg pg 0 dc {vdd - 0.65}
vng ng 0 dc {vdd - 0.75}
xcore vdd 0 pg ng a tap e f vref nbias s0 s1 s2 s3 m0 m1 m2 m3 m4 vtrim vref_core

* static codes
vs0 s0 0 dc {vdd*(floor(slope) - 2*floor(slope/2))}
vs1 s1 0 dc {vdd*(floor(slope/2) - 2*floor(slope/4))}
vs2 s2 0 dc {vdd*(floor(slope/4) - 2*floor(slope/8))}
vs3 s3 0 dc {vdd*(floor(slope/8) - 2*floor(slope/16))}
vm0 m0 0 dc {vdd*(floor(mag) - 2*floor(mag/2))}
vm1 m1 0 dc {vdd*(floor(mag/2) - 2*floor(mag/4))}
vm2 m2 0 dc {vdd*(floor(mag/4) - 2*floor(mag/8))}
vm3 m3 0 dc {vdd*(floor(mag/8) - 2*floor(mag/16))}
vm4 m4 0 dc {vdd*(floor(mag/16) - 2*floor(mag/32))}

.control
set num_threads=1
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let va = vector(3)
let dv = vector(3)
let vr = vector(3)
let ia = vector(3)
let vd2 = vector(3)
let index = 0
foreach corner_temp -40 27 85
  option temp=$corner_temp
  dc vpg 1.0 0.15 -2m
  meas dc pg_lock when v(tap)=v(a) rise=last
  if pg_lock < 0.15
    echo core_tc: no lock at $corner_temp C
    quit 1
  end
  alter vpg dc = pg_lock
  op
  let va[index] = v(a)
  let dv[index] = v(a) - v(xcore.d2)
  let vr[index] = v(vref)
  let ia[index] = -i(vdd)
  let vd2[index] = v(xcore.d2)
  let index = index + 1
end

let vgs1_slope_mv_per_k = 1e3*(va[2] - va[0])/125
let dvgs_slope_mv_per_k = 1e3*(dv[2] - dv[0])/125
let r1_over_r2_best = -vgs1_slope_mv_per_k/dvgs_slope_mv_per_k
let vgs1_mv = 1e3*va[1]
let dvgs_mv = 1e3*dv[1]
let vgs2_hot_mv = 1e3*vd2[2]
let idd_ua = 1e6*ia[1]
let vref_cold_mv = 1e3*vr[0]
let vref_room_mv = 1e3*vr[1]
let vref_hot_mv = 1e3*vr[2]
let vmax = vecmax(vr)
let vmin = vecmin(vr)
let box_ppm = 1e6*(vmax - vmin)/(vr[1]*125)
print idd_ua vgs2_hot_mv vgs1_mv dvgs_mv vgs1_slope_mv_per_k dvgs_slope_mv_per_k r1_over_r2_best
print vref_cold_mv vref_room_mv vref_hot_mv box_ppm
.endc
.end
