* rectifier model
vsupply supply_dc 0 dc {vdd} ac {supply_ac} pwl(0 {vdd*(1-ramp_on)} {ramp_time} {vdd})
vripple supply supply_dc dc 0 sin(0 {ripple_pp/2} 100k)
rrectifier supply pin 500
crectifier pin 0 1n

* supply current of the ip alone
vidd pin dut_vdd dc 0

* ldo input pair on vref
itail pin ldo_tail dc 1u
xldo_vref ldo_left vref ldo_tail ldo_tail sg13_lv_pmos w=4u l=1u ng=1 m=1
xldo_ref ldo_right ldo_gate ldo_tail ldo_tail sg13_lv_pmos w=4u l=1u ng=1 m=1
vldo_ref ldo_ref 0 dc 0.45
rldo_ref ldo_ref ldo_gate 100k
xldo_left ldo_left ldo_left 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xldo_right ldo_right ldo_right 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* trim pins from the vdd pin
.param slope0_on = {floor(slope) - 2*floor(slope/2)}
.param slope1_on = {floor(slope/2) - 2*floor(slope/4)}
.param slope2_on = {floor(slope/4) - 2*floor(slope/8)}
.param slope3_on = {floor(slope/8) - 2*floor(slope/16)}
.param mag0_on = {floor(mag) - 2*floor(mag/2)}
.param mag1_on = {floor(mag/2) - 2*floor(mag/4)}
.param mag2_on = {floor(mag/4) - 2*floor(mag/8)}
.param mag3_on = {floor(mag/8) - 2*floor(mag/16)}
.param mag4_on = {floor(mag/16) - 2*floor(mag/32)}
eslope0 slope0_drive 0 pin 0 {slope0_on}
eslope1 slope1_drive 0 pin 0 {slope1_on}
eslope2 slope2_drive 0 pin 0 {slope2_on}
eslope3 slope3_drive 0 pin 0 {slope3_on}
emag0 mag0_drive 0 pin 0 {mag0_on}
emag1 mag1_drive 0 pin 0 {mag1_on}
emag2 mag2_drive 0 pin 0 {mag2_on}
emag3 mag3_drive 0 pin 0 {mag3_on}
emag4 mag4_drive 0 pin 0 {mag4_on}
rslope0 slope0_drive slope0 1k
rslope1 slope1_drive slope1 1k
rslope2 slope2_drive slope2 1k
rslope3 slope3_drive slope3 1k
rmag0 mag0_drive mag0 1k
rmag1 mag1_drive mag1 1k
rmag2 mag2_drive mag2 1k
rmag3 mag3_drive mag3 1k
rmag4 mag4_drive mag4 1k

* core branch current
.param core_r1b = 280k
.param core_r2 = 186k
.param core_rscale = {rsh_rppd/260}
bcore_ua core_ua 0 v = 1e6*(v(xdut.xcore.b)/core_r1b + (v(xdut.xcore.b)-v(xdut.xcore.d2))/core_r2) / (core_rscale*(1 + 170e-6*(temper-27) + 0.4e-6*(temper-27)^2))
