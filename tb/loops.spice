loop gain of the core and regulated-cascode loops at the nominal and the corner trim codes

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 0
.param step_core = 0
.param step_core_at = 0
.param step_cascode = 0
.param step_cascode_at = 0

.include tb/loops_fixture.spice
.include tb/fixture.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top_loops

.control
set num_threads=1
save core_ua pin xdut.core_amp_out xdut.cascode_amp_out v.xdut.vprobe_core#branch v.xdut.vprobe_cascode#branch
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
  set keepopinfo

  * each loop is measured with the pin held for small signals: through the rectifier's 500 ohm the
  * ota_p output stage moves the mirror sources, a second loop that a break at the amplifier output
  * does not cut. Holding the pin in the circuit itself leaves the transient operating point
  * unsolved, so a run driven from the supply source is subtracted from each injection run in the
  * ratio that cancels its pin voltage, which is the same linear circuit with the pin held
  alter vsupply acmag = 1
  ac dec 10 1m 100meg
  alter vsupply acmag = 0

  * keepopinfo, which reset drops, leaves the operating point of the ac run in the plot before it
  set supply_plot = $curplot
  setplot previous
  let core_points = length(v(core_ua))
  set core_points = "$&core_points"
  let core_dc_ua = v(core_ua)
  set core_dc = "$&core_dc_ua"
  setplot $supply_plot
  if $core_points ne 1
    echo "error: slope $&slope_code mag $&mag_code, no operating point"
    quit 1
  end
  echo "core_ua = $core_dc"
  foreach loop core cascode
    * voltage then current injection at the amplifier output
    alter v.xdut.vprobe_{$loop} acmag = 1
    ac dec 10 1m 100meg
    set voltage_plot = $curplot
    alter v.xdut.vprobe_{$loop} acmag = 0
    setplot previous
    let core_check = v(core_ua)
    set core_check_v = "$&core_check"
    setplot $voltage_plot
    alter i.xdut.iprobe_{$loop} acmag = 1
    ac dec 10 1m 100meg
    alter i.xdut.iprobe_{$loop} acmag = 0
    set current_plot = $curplot
    setplot previous
    let core_check = v(core_ua)
    set core_check_i = "$&core_check"
    setplot $current_plot
    * each ac run solves its own operating point, which must be the one of the supply run
    if abs($core_check_v/$core_dc - 1) gt 0.005 | abs($core_check_i/$core_dc - 1) gt 0.005
      echo "error: slope $&slope_code mag $&mag_code, the operating point of a $loop injection run differs"
      quit 1
    end
    let supply_pin = {$supply_plot}.v(pin)
    let supply_out = {$supply_plot}.v(xdut.{$loop}_amp_out)
    let supply_branch = {$supply_plot}.v.xdut.vprobe_{$loop}#branch
    let held_v = {$voltage_plot}.v(pin)/supply_pin
    let held_i = v(pin)/supply_pin
    let v1 = {$voltage_plot}.v(xdut.{$loop}_amp_out) - held_v*supply_out
    let i1 = {$voltage_plot}.v.xdut.vprobe_{$loop}#branch - held_v*supply_branch
    let v2 = v(xdut.{$loop}_amp_out) - held_i*supply_out
    let i2 = v.xdut.vprobe_{$loop}#branch - held_i*supply_branch
    * return ratio by tian's method
    let loop_gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)

    let gain_low = -1000
    let phase_low = 1000
    let crossing = -1
    let phase_cross = 1000
    meas ac gain_low find gain_db at=1m
    meas ac phase_low find phase_deg at=1m
    meas ac crossing when gain_db=0 fall=1
    * a phase far from zero at dc means positive feedback
    if gain_low eq -1000 | abs(phase_low) gt 45
      echo "error: slope $&slope_code mag $&mag_code, $loop loop has no gain or the wrong sign"
      let failures = failures + 1
    else
      echo "gain_{$loop}_db = $&gain_low"
    end
    if crossing lt 0
      echo "error: slope $&slope_code mag $&mag_code, $loop loop has no crossover"
      let failures = failures + 1
    else
      meas ac phase_cross find phase_deg at=crossing
      let margin = 180 + phase_cross
      if phase_cross eq 1000 | abs(phase_low) gt 45
        echo "error: slope $&slope_code mag $&mag_code, no $loop phase at the crossover"
        let failures = failures + 1
      else
        echo "f_{$loop}_hz = $&crossing"
        echo "pm_{$loop}_deg = $&margin"
      end
    end
  end
  let index = index + 1
end

if failures gt 0
  quit 1
end
quit 0
.endc
.end
