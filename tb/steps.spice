closed loops on the rectifier model: small current steps into the core and cascode amplifier outputs

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 0
.param step_core = 50n
.param step_core_at = 8u
.param step_cascode = 50n
.param step_cascode_at = 25u

.include tb/loops_fixture.spice
.include tb/fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top_loops

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.pg xdut.ng vref core_ua
compose slope_codes values 8 0 0 15 15
compose mag_codes values 13 0 31 0 31
let index = 0
while index lt 5
  let slope_code = slope_codes[index]
  let mag_code = mag_codes[index]
  alterparam slope = $&slope_code
  alterparam mag = $&mag_code
  reset
  tran 20n 42u 0 20n

  let run_end = time[length(time) - 1]
  if run_end < 41.9u
    echo "error: slope $&slope_code mag $&mag_code, transient stopped early"
    quit 1
  end
  let core_start = 0
  meas tran core_start avg v(core_ua) from=4u to=7.9u
  echo "core_ua = $&core_start"

  * one file a code set, read by tb/steps.py
  set step_file = "steps_$&index"
  wrdata $step_file v(xdut.pg) v(xdut.ng) v(vref)
  let index = index + 1
end
quit 0
.endc
.end
