* slow ramp fixture, included beside cells/vref_top.spice with tb/trim_pins.spice

* rectifier model
* the source ramps linearly in 20 equal pieces: each corner is a time point, which keeps the step
* short through the lowest supplies, where a long step stalls the transient
vsupply supply_dc 0 dc {vdd*(1 - ramp_on)} pwl(0 {vdd*(1 - ramp_on)} {0.05*ramp_time} {vdd*(1 - 0.95*ramp_on)} {0.1*ramp_time} {vdd*(1 - 0.9*ramp_on)}
+ {0.15*ramp_time} {vdd*(1 - 0.85*ramp_on)} {0.2*ramp_time} {vdd*(1 - 0.8*ramp_on)} {0.25*ramp_time} {vdd*(1 - 0.75*ramp_on)}
+ {0.3*ramp_time} {vdd*(1 - 0.7*ramp_on)} {0.35*ramp_time} {vdd*(1 - 0.65*ramp_on)} {0.4*ramp_time} {vdd*(1 - 0.6*ramp_on)}
+ {0.45*ramp_time} {vdd*(1 - 0.55*ramp_on)} {0.5*ramp_time} {vdd*(1 - 0.5*ramp_on)} {0.55*ramp_time} {vdd*(1 - 0.45*ramp_on)}
+ {0.6*ramp_time} {vdd*(1 - 0.4*ramp_on)} {0.65*ramp_time} {vdd*(1 - 0.35*ramp_on)} {0.7*ramp_time} {vdd*(1 - 0.3*ramp_on)}
+ {0.75*ramp_time} {vdd*(1 - 0.25*ramp_on)} {0.8*ramp_time} {vdd*(1 - 0.2*ramp_on)} {0.85*ramp_time} {vdd*(1 - 0.15*ramp_on)}
+ {0.9*ramp_time} {vdd*(1 - 0.1*ramp_on)} {0.95*ramp_time} {vdd*(1 - 0.05*ramp_on)} {ramp_time} {vdd})
* ripple from the end of the ramp
vripple supply supply_dc dc 0 sin(0 {ripple_pp/2} 100k {ramp_time})
rrectifier supply pin 500
crectifier pin 0 1n

vidd pin dut_vdd dc 0

* vref unloaded: with the ldo pair on it and the pair's tail mirrored from the pin, sample 23 left
* the state after a 1 ms ramp to 1.05 V, while unloaded it holds there

* core branch current, r1a and r2 at their typical values
bcore_ua core_ua 0 v = 1e6*(v(xdut.a)/336.05k + (v(xdut.a) - v(xdut.xcore.d2))/463.7k)
