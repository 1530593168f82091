loop gain of the core and regulated-cascode loops at the nominal and the corner trim codes

.param slope = 8
.param mag = 13
.param ramp_on = 0
.param ramp_time = 10u
.param supply_ac = 0
.param ripple_pp = 0
.param probe_z0 = 10k
.param drive_z0 = 10G

.include tb/loops_fixture.spice
.include tb/fixture.spice
.include tb/trim_pins.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top_ports

* each loop is measured with the pin held for small signals: through the rectifier's 500 ohm the
* ota_p output stage moves the mirror sources, a second loop that a break at the amplifier output
* does not cut. Holding the pin in the circuit itself leaves the transient operating point
* unsolved, so the pin is a port that is shorted only in the port matrix.
* one sp run a code set solves one operating point for every excitation. Separate ac runs would
* solve one each, five a code set, and at -40 C each is a 300 us transient. The reference
* resistances load the operating point, so the series ports carry only gate leakage through
* 10 kohm, the output ports draw through 10 Gohm and the pin port sits at vdd behind 1 Mohm.
vport_pin pin 0 dc {vdd} portnum 5 z0 1meg

.control
set num_threads=1
compose slope_codes values 8 0 0 15 15
compose mag_codes values 13 0 31 0 31
let series_core = 1
let series_cascode = 3
let failures = 0
let index = 0
while index lt 5
  let slope_code = slope_codes[index]
  let mag_code = mag_codes[index]
  alterparam slope = $&slope_code
  alterparam mag = $&mag_code
  reset
  set keepopinfo

  * no save list, since with one ngspice leaves the port matrices out of the sp plot
  sp dec 10 1m 100meg
  set sp_plot = $curplot

  * keepopinfo, which reset drops, leaves the operating point in the plot before the sp plot
  setplot previous
  let core_points = length(v(core_ua))
  set core_points = "$&core_points"
  let core_dc_ua = v(core_ua)
  set core_dc = "$&core_dc_ua"
  setplot $sp_plot
  if $core_points ne 1
    echo "error: slope $&slope_code mag $&mag_code, no operating point"
    quit 1
  end
  echo "core_ua = $core_dc"

  * ngspice hangs the node shunt (rshunt) on each port's internal node and counts its current as
  * port current, so an output port reads 1 + z0/rshunt (1.1) times its current plus the shunt
  let node_shunt = 0
  let drive_leak = 1
  if $?rshunt
    let node_shunt = 1/$rshunt
    let drive_leak = 1 + @v.xdut.vdrive_core[z0]*node_shunt
  end

  foreach loop core cascode
    let series_port = series_{$loop}
    let drive_port = series_port + 1
    let other_port = 6 - drive_port
    set series = "$&series_port"
    set drive = "$&drive_port"
    set other = "$&other_port"

    * output port impedances with the series ports and the pin shorted
    let y_dd = y_{$drive}_{$drive} - node_shunt
    let y_oo = y_{$other}_{$other} - node_shunt
    let det = y_dd*y_oo - y_{$drive}_{$other}*y_{$other}_{$drive}
    let z_dd = y_oo/det
    let z_do = -y_{$drive}_{$other}/det
    let z_od = -y_{$other}_{$drive}/det
    let z_oo = y_dd/det

    * voltage injection, 1 V at the series port, both outputs open
    let v1 = -(z_dd*y_{$drive}_{$series} + z_do*y_{$other}_{$series})
    let other_v1 = -(z_od*y_{$drive}_{$series} + z_oo*y_{$other}_{$series})
    let i1 = -(y_{$series}_{$series} + y_{$series}_{$drive}*v1 + y_{$series}_{$other}*other_v1)

    * current injection, 1 A into the amplifier output, series port shorted
    let v2 = drive_leak*z_dd
    let other_v2 = drive_leak*z_od
    let i2 = -(y_{$series}_{$drive}*v2 + y_{$series}_{$other}*other_v2)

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
