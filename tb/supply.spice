settled supply current of the reference alone, from the supply ramp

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
save vref core_ua vidd#branch
tran 50n 300u 0 100n
let settled = 0
let settled = time[length(time) - 1] gt 299.9u
let idd_avg = -1
let core_avg = -1
meas tran idd_avg avg i(vidd) from=200u to=300u
meas tran core_avg avg v(core_ua) from=200u to=300u
if settled eq 0 | idd_avg eq -1 | core_avg lt 0.5
  echo "error: run failed or the core is off, no figures"
  quit 1
end
let idd_ua = 1e6*idd_avg
echo "idd_ua = $&idd_ua"
echo "core_ua = $&core_avg"
quit 0
.endc
.end
