vref_ota_p open-loop gain, bandwidth and phase margin

.options method=gear reltol=1e-4

* out target below vdd, the gain row is set at 0.5 V
.param drop=0.5

* supply and core bias diode
vdd vdd 0 {vdd}
ibias 0 nbias 0.5u
xbias nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* node a from a diode like M1, so the common mode tracks corner and temperature
ia 0 a 0.4u
xa a a 0 0 sg13_lv_nmos w=4u l=6u ng=1 m=1
ebuffer abuf 0 a 0 1
vinp inp abuf dc 0 ac 1

* dc servo holds out at vdd - drop, open above a few mHz
vtarget target 0 {vdd - drop}
bservo servo 0 v = v(out) - v(target) + v(a)
lservo servo inn 1e10
cservo inn 0 1

cload out 0 1p
xdut vdd 0 inp inn out nbias vref_ota_p

.control
save out inp inn target vdd vdd#branch
op
let out_v = v(out)
let out_drop_v = v(vdd) - v(out)
let offset_mv = (v(inp) - v(inn)) * 1e3
let idd_ua = -i(vdd) * 1e6
let servo_error = abs(v(out) - v(target))
echo "inp_v = $&v(inp)"
echo "out_v = $&out_v"
echo "out_drop_v = $&out_drop_v"
echo "offset_mv = $&offset_mv"
if servo_error > 0.01
  echo "error: out not held at its target, no figures"
  quit 1
end
echo "idd_ua = $&idd_ua"

ac dec 50 0.1 1g
let gain = v(out) / v(inp)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)

* a failed measure keeps the value set here
let low_db = -1000
let crossing = -1
let phase_cross = 1000
meas ac low_db find gain_db at=0.1
meas ac crossing when gain_db=0 fall=1
if crossing < 0
  echo "error: no unity-gain crossing"
  quit 1
end
meas ac phase_cross find phase_deg at=crossing
if phase_cross > 360
  echo "error: no phase at the crossing"
  quit 1
end
let pm = 180 + phase_cross
echo "dc_gain_db = $&low_db"
echo "ugf_hz = $&crossing"
echo "pm_deg = $&pm"
quit 0
.endc
.end
