supply rejection from the vdd pin to vref at the nominal and the corner trim codes

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 1
.param ripple_pp = 0

.include cells/vref_top.spice
.include tb/fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

.control
set num_threads=1
save vref pin core_ua
set wr_singlescale
set wr_vecnames
* keepopinfo leaves the operating point of each ac run in the plot before it, one point long
set keepopinfo
compose slope_codes values 8 0 0 15 15
compose mag_codes values 13 0 31 0 31
let failures = 0
let index = 0
while index lt 5
  let slope_code = slope_codes[index]
  let mag_code = mag_codes[index]

  * trim pins of tb/trim_pins.spice, 1k to the pin for a one and 1k to ground for a zero
  * alter sets them in place, where alterparam needs a reset that parses the whole circuit again
  let bit = 0
  while bit lt 4
    if floor(slope_code/2^bit) - 2*floor(slope_code/2^(bit + 1)) gt 0.5
      alter rslope{$&bit}_high = 1k
      alter rslope{$&bit}_low = 1T
    else
      alter rslope{$&bit}_high = 1T
      alter rslope{$&bit}_low = 1k
    end
    let bit = bit + 1
  end
  let bit = 0
  while bit lt 5
    if floor(mag_code/2^bit) - 2*floor(mag_code/2^(bit + 1)) gt 0.5
      alter rmag{$&bit}_high = 1k
      alter rmag{$&bit}_low = 1T
    else
      alter rmag{$&bit}_high = 1T
      alter rmag{$&bit}_low = 1k
    end
    let bit = bit + 1
  end

  * a failed operating point stops the ac run with an error, which voids the run
  ac dec 5 1m 100k
  set ac_plot = $curplot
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
