vref_ota_n open-loop gain, bandwidth and phase margin

.options method=gear reltol=1e-4

* supply and core bias diode
vdd vdd 0 {vdd}
ibias 0 nbias 0.5u
xbias nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* node f a quarter volt below the supply
vf f 0 {vdd - 0.25}
vinp inp f dc 0 ac 1

* out sits at the gate of a cascode like MPC3 whose source is at f
irep target 0 1u
xrep target target f vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* dc servo holds out at the target, open above a few mHz
bservo servo 0 v = v(out) - v(target) + v(f)
lservo servo inn 1e10
cservo inn 0 1

cload out 0 100f
xdut vdd 0 inp inn out nbias vref_ota_n
.control
save out inp inn target vdd vdd#branch
op
let out_v = v(out)
let offset_mv = (v(inp) - v(inn)) * 1e3
let idd_ua = -i(vdd) * 1e6
let servo_error = abs(v(out) - v(target))
echo "inp_v = $&v(inp)"
echo "out_v = $&out_v"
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
