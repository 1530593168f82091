* vref_ota_p, vref_ota_n, vref_start and vref_cap alone, at the levels of the core, included after the cells

vsource supply 0 dc {vdd}
vnbias nbias 0 dc 0.3

* vref_ota_p, inp servoed so that the output sits at the mirror gate level
va a 0 dc 0.26
vpg_level pg_level supply dc -0.5
btap tap 0 v = v(a) - (v(pg) - v(pg_level))
xotap supply 0 tap a pg nbias vref_ota_p

* vref_ota_n, inn servoed so that the output sits at the cascode gate level
vf f supply dc -0.25
vng_level ng_level supply dc -0.95
be e 0 v = v(f) + (v(ng) - v(ng_level))
xotan supply 0 f e ng nbias vref_ota_n

* vref_start on its own supply, pg and a held
vstart_supply start_supply 0 dc {vdd}
vstart_pg start_pg start_supply dc -0.5
vstart_a start_a 0 dc 0.26
vstart_vtrim start_vtrim 0 dc {0.75*vdd}
xstart start_supply 0 start_pg start_a start_vtrim vref_start

* vref_cap driven for its capacitance
vcap_drive cap 0 dc 0 ac 1
xcap cap 0 vref_cap
