whole reference from the supply ramp at the nominal and the end magnitude codes

.param slope = 8
.param mag = 13
.param ramp_on = 1
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 20m

.include cells/vref_top.spice
.include tb/fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

.control
set num_threads=1
save vref core_ua xdut.e xdut.f
compose mag_codes values 13 0 31
let vref_runs = vector(3)
let ripple_runs = vector(3)
let e_minus_f_runs = vector(3)
let core_runs = vector(3)
let failures = 0
let index = 0
while index lt 3
  let mag_code = mag_codes[index]
  alterparam mag = $&mag_code
  reset
  tran 50n 300u 0 100n

  * averages over the last ten ripple periods
  let settled = 0
  let settled = time[length(time) - 1] gt 299.9u
  let vref_avg = -1
  let vref_pp = -1
  let e_minus_f = -1
  let core_avg = -1
  let e_minus_f_wave = v(xdut.e) - v(xdut.f)
  meas tran vref_avg avg v(vref) from=200u to=300u
  meas tran vref_pp pp v(vref) from=280u to=300u
  meas tran e_minus_f avg e_minus_f_wave from=200u to=300u
  meas tran core_avg avg v(core_ua) from=200u to=300u
  if settled eq 0 | vref_avg eq -1 | vref_pp eq -1 | e_minus_f eq -1 | core_avg eq -1
    echo "error: mag $&mag_code, the run ended early or a measure failed"
    let failures = failures + 1
  end
  let vref_runs[index] = 1e3*vref_avg
  let ripple_runs[index] = 1e3*vref_pp
  let e_minus_f_runs[index] = 1e3*e_minus_f
  let core_runs[index] = core_avg
  let index = index + 1
end

if failures gt 0
  echo "error: no figures"
  quit 1
end
let vref_mv = vref_runs[0]
let vref_low_mv = vref_runs[1]
let vref_high_mv = vref_runs[2]
let reach_mv = 450 - vref_low_mv
if vref_high_mv - 450 lt reach_mv
  let reach_mv = vref_high_mv - 450
end
echo "vref_mv = $&vref_mv"
echo "vref_low_mv = $&vref_low_mv"
echo "vref_high_mv = $&vref_high_mv"
echo "reach_mv = $&reach_mv"
let index = 0
while index lt 3
  let ripple_mv = ripple_runs[index]
  let e_minus_f_mv = e_minus_f_runs[index]
  let core_value = core_runs[index]
  echo "ripple_mv = $&ripple_mv"
  echo "e_minus_f_mv = $&e_minus_f_mv"
  echo "core_ua = $&core_value"
  let index = index + 1
end
quit 0
.endc
.end
