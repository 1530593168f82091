whole reference from a 1 ms supply ramp at the nominal codes, for the start-up states that a 10 us ramp does not reach

.param slope = 8
.param mag = 13
.param ramp_on = 1
.param ramp_time = 1m
.param supply_ac = 0
.param ripple_pp = 0

.include cells/vref_top.spice
.include tb/fixture.spice

xdut dut_vdd 0 vref slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vref_top

.control
set num_threads=1
save vref core_ua xdut.xstart.s
tran 2u 1.3m 0 2u
let core_end = 0
meas tran core_end avg v(core_ua) from=1.25m to=1.3m
meas tran vref_end avg v(vref) from=1.25m to=1.3m
meas tran s_end avg v(xdut.xstart.s) from=1.25m to=1.3m
echo "core_end_ua = $&core_end"
quit 0
.endc
.end
