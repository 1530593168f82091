* trim fixture, included after the vref_top netlist

xvref vdd_pin 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

* rectifier model, dc only
vsource supply 0 dc {vdd}
rsource supply vdd_pin 500
csource vdd_pin 0 1n

* trim pins
* each code is a voltage so that a dc sweep can step it from one solution to the next
v_slope_code slope_code 0 dc 8
v_mag_code mag_code 0 dc 13
.func code_bit(code, bit) {floor(floor(code + 0.5) / pow(2, bit)) - 2 * floor(floor(code + 0.5) / pow(2, bit + 1))}
b_slope0 slope0_drive 0 v = v(vdd_pin) * code_bit(v(slope_code), 0)
b_slope1 slope1_drive 0 v = v(vdd_pin) * code_bit(v(slope_code), 1)
b_slope2 slope2_drive 0 v = v(vdd_pin) * code_bit(v(slope_code), 2)
b_slope3 slope3_drive 0 v = v(vdd_pin) * code_bit(v(slope_code), 3)
b_mag0 mag0_drive 0 v = v(vdd_pin) * code_bit(v(mag_code), 0)
b_mag1 mag1_drive 0 v = v(vdd_pin) * code_bit(v(mag_code), 1)
b_mag2 mag2_drive 0 v = v(vdd_pin) * code_bit(v(mag_code), 2)
b_mag3 mag3_drive 0 v = v(vdd_pin) * code_bit(v(mag_code), 3)
b_mag4 mag4_drive 0 v = v(vdd_pin) * code_bit(v(mag_code), 4)
r_slope0 slope0_drive slope0 1k
r_slope1 slope1_drive slope1 1k
r_slope2 slope2_drive slope2 1k
r_slope3 slope3_drive slope3 1k
r_mag0 mag0_drive mag0 1k
r_mag1 mag1_drive mag1 1k
r_mag2 mag2_drive mag2 1k
r_mag3 mag3_drive mag3 1k
r_mag4 mag4_drive mag4 1k

* ldo input pair
i_tail vdd_pin ldo_tail dc 1u
xm_ldo_in ldo_in_d vref ldo_tail vdd_pin sg13_lv_pmos w=4u l=1u ng=1 m=1
xm_ldo_fb ldo_fb_d ldo_fb ldo_tail vdd_pin sg13_lv_pmos w=4u l=1u ng=1 m=1
v_ldo_ref ldo_ref 0 dc 450m
r_ldo_ref ldo_ref ldo_fb 100k
r_ldo_in ldo_in_d 0 100k
r_ldo_fb ldo_fb_d 0 100k
