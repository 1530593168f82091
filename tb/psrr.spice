supply rejection from the vdd pin to vref at the nominal and the corner trim codes

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 1
.param ripple_pp = 0

.include cells/vref_top.spice
.include tb/fixture.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

.control
set num_threads=1
save vref pin core_ua
set wr_singlescale
set wr_vecnames
compose slope_codes values 8 0 0 15 15
compose mag_codes values 13 0 31 0 31
let failures = 0
let index = 0
while index lt 5
  let slope_code = slope_codes[index]
  let mag_code = mag_codes[index]
  alterparam slope = $&slope_code
  alterparam mag = $&mag_code
  reset
  * reset drops keepopinfo; a failed operating point stops the ac run with an error, which voids the run
  set keepopinfo
  ac dec 5 1m 100k
  set ac_plot = $curplot

  * keepopinfo leaves the operating point of the ac run in the plot before it, one point long
  setplot previous
  let core_points = length(v(core_ua))
  set core_points = "$&core_points"
  let core_dc_ua = v(core_ua)
  set core_dc = "$&core_dc_ua"
  setplot $ac_plot
  if $core_points ne 1
    echo "error: slope $&slope_code mag $&mag_code, no operating point beside the ac run"
    quit 1
  end
  let core_dc_ua = $core_dc
  let rejection = -db(v(vref)/v(pin))

  * curve of the nominal codes for the datasheet
  if index eq 0
    wrdata psrr_nominal.dat rejection
  end
  let psrr_dc = -1000
  let psrr_100k = -1000
  meas ac psrr_dc find rejection at=1m
  meas ac psrr_100k find rejection at=100k
  if psrr_dc eq -1000 | psrr_100k eq -1000
    echo "error: slope $&slope_code mag $&mag_code, a measure failed"
    let failures = failures + 1
  else
    echo "psrr_dc_db = $&psrr_dc"
    echo "psrr_100k_db = $&psrr_100k"
    echo "core_ua = $&core_dc_ua"
  end
  let index = index + 1
end

if failures gt 0
  quit 1
end
quit 0
.endc
.end
