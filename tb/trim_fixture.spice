* trim fixture, included after the vref_top netlist

xvref vdd_pin 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

* rectifier model, no ripple
vsource supply 0 dc {vdd}
rsource supply vdd_pin 500
csource vdd_pin 0 1n

* trim pins, the tester sets each gain to 0 or 1
e_slope0 slope0_drive 0 vdd_pin 0 0
e_slope1 slope1_drive 0 vdd_pin 0 0
e_slope2 slope2_drive 0 vdd_pin 0 0
e_slope3 slope3_drive 0 vdd_pin 0 1
e_mag0 mag0_drive 0 vdd_pin 0 1
e_mag1 mag1_drive 0 vdd_pin 0 0
e_mag2 mag2_drive 0 vdd_pin 0 1
e_mag3 mag3_drive 0 vdd_pin 0 1
e_mag4 mag4_drive 0 vdd_pin 0 0
r_slope0 slope0_drive slope0 1k
r_slope1 slope1_drive slope1 1k
r_slope2 slope2_drive slope2 1k
r_slope3 slope3_drive slope3 1k
r_mag0 mag0_drive mag0 1k
r_mag1 mag1_drive mag1 1k
r_mag2 mag2_drive mag2 1k
r_mag3 mag3_drive mag3 1k
r_mag4 mag4_drive mag4 1k

* the tester steps the pins inside a transient, and a pin that jumps flips its switch trees in one step,
* which stalled the transient at timestep too small, so each pin is slowed to about 1 us
c_slope0 slope0 0 1n
c_slope1 slope1 0 1n
c_slope2 slope2 0 1n
c_slope3 slope3 0 1n
c_mag0 mag0 0 1n
c_mag1 mag1 0 1n
c_mag2 mag2 0 1n
c_mag3 mag3 0 1n
c_mag4 mag4 0 1n

* ldo input pair
i_tail vdd_pin ldo_tail dc 1u
xm_ldo_in ldo_in_d vref ldo_tail vdd_pin sg13_lv_pmos w=4u l=1u ng=1 m=1
xm_ldo_fb ldo_fb_d ldo_fb ldo_tail vdd_pin sg13_lv_pmos w=4u l=1u ng=1 m=1
v_ldo_ref ldo_ref 0 dc 450m
r_ldo_ref ldo_ref ldo_fb 100k
r_ldo_in ldo_in_d 0 100k
r_ldo_fb ldo_fb_d 0 100k
