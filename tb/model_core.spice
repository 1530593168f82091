* vref_core alone, its two loops closed by controlled sources, included after the cells

xcore supply 0 pg ng a tap e f vref nbias slope0 slope1 slope2 slope3 mag0 mag1 mag2 mag3 mag4 vtrim vref_core
vsource supply 0 dc {vdd}

* loop 1 as vref_ota_p, pg rises with tap against a
* Each loop rests near its operating level, which the bench sets, so that the residual error of the
* finite gain stays in the microvolts. The bench closes both loops by sweeping their gain up from
* zero, because Newton from nodesets near a closed-loop solution failed at ss_cold and at other codes.
vloop loop 0 dc 1e4
vcore_offset a_offset a dc 0
vpg_rest pg_rest supply dc -0.5
bpg pg 0 v = v(pg_rest) + v(loop)*(v(tap) - v(a_offset))

* loop 2 as vref_ota_n, ng falls as e rises above f
vcascode_offset f_offset f dc 0
vng_rest ng_rest supply dc -0.7
bng ng 0 v = v(ng_rest) + v(loop)*(v(f_offset) - v(e))

* trim pins at the supply or at ground, slope 8 and mag 16
e_slope0 slope0 0 supply 0 0
e_slope1 slope1 0 supply 0 0
e_slope2 slope2 0 supply 0 0
e_slope3 slope3 0 supply 0 1
e_mag0 mag0 0 supply 0 0
e_mag1 mag1 0 supply 0 0
e_mag2 mag2 0 supply 0 0
e_mag3 mag3 0 supply 0 0
e_mag4 mag4 0 supply 0 1

* output current probe
itest 0 vref dc 0
