* run at ss, 1 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=7 method=gear reltol=1e-4 rshunt=1e11 trtol=1
.temp -40.0
.param vdd=1.0
.include cells.spice
