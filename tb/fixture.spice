* bench fixture, included beside cells/vref_top.spice

* rectifier model
.param rectifier_ohms = 500
vsupply supply_dc 0 dc {vdd*(1 - ramp_on)} ac {supply_ac} pwl(0 {vdd*(1 - ramp_on)} {ramp_time} {vdd})
vripple supply supply_dc dc 0 sin(0 {ripple_pp/2} 100k)
rrectifier supply pin {rectifier_ohms}
crectifier pin 0 1n

* supply current of the ip alone
vidd pin dut_vdd dc 0

* ldo input pair on vref
* the tail ramps with the supply, because a full 1 uA into an unpowered pin sets a false initial state
itail pin ldo_tail dc {1u*(1 - ramp_on)} pwl(0 {1u*(1 - ramp_on)} {ramp_time} 1u)
xldo_vref ldo_left vref ldo_tail ldo_tail sg13_lv_pmos w=4u l=1u ng=1 m=1
xldo_ref ldo_right ldo_gate ldo_tail ldo_tail sg13_lv_pmos w=4u l=1u ng=1 m=1
vldo_ref ldo_ref 0 dc 0.45
rldo_ref ldo_ref ldo_gate 100k
xldo_left ldo_left ldo_left 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xldo_right ldo_right ldo_right 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* core branch current, r1a and r2 at their typical values
bcore_ua core_ua 0 v = 1e6*(v(xdut.a)/336.05k + (v(xdut.a) - v(xdut.xcore.d2))/463.7k)
