* anodyne-vref, the whole reference

.subckt vref_top VDD VSS VREF SLOPE0 SLOPE1 SLOPE2 SLOPE3 MAG0 MAG1 MAG2 MAG3 MAG4

* core, mirror and trim
xcore VDD VSS pg ng a tap e f VREF nbias SLOPE0 SLOPE1 SLOPE2 SLOPE3 MAG0 MAG1 MAG2 MAG3 MAG4 vtrim vref_core

* loop 1, holds the slope tap at node a
xotap VDD VSS tap a pg nbias vref_ota_p

* loop 2, regulated cascode, holds e at f
xotan VDD VSS f e ng nbias vref_ota_n

xstart VDD VSS pg a vtrim vref_start
xcap VREF VSS vref_cap

.ends
