* trim pins of the bench fixtures, from the deck's slope and mag

* trim code bits
.param slope0_on = {floor(slope) - 2*floor(slope/2)}
.param slope1_on = {floor(slope/2) - 2*floor(slope/4)}
.param slope2_on = {floor(slope/4) - 2*floor(slope/8)}
.param slope3_on = {floor(slope/8) - 2*floor(slope/16)}
.param mag0_on = {floor(mag) - 2*floor(mag/2)}
.param mag1_on = {floor(mag/2) - 2*floor(mag/4)}
.param mag2_on = {floor(mag/4) - 2*floor(mag/8)}
.param mag3_on = {floor(mag/8) - 2*floor(mag/16)}
.param mag4_on = {floor(mag/16) - 2*floor(mag/32)}

* trim pins through 1k to the vdd pin or to ground
* the open side of each pin is 1 Tohm rather than absent, so that alterparam can move a code
rslope0_high pin slope0 {slope0_on > 0.5 ? 1k : 1T}
rslope0_low slope0 0 {slope0_on > 0.5 ? 1T : 1k}
rslope1_high pin slope1 {slope1_on > 0.5 ? 1k : 1T}
rslope1_low slope1 0 {slope1_on > 0.5 ? 1T : 1k}
rslope2_high pin slope2 {slope2_on > 0.5 ? 1k : 1T}
rslope2_low slope2 0 {slope2_on > 0.5 ? 1T : 1k}
rslope3_high pin slope3 {slope3_on > 0.5 ? 1k : 1T}
rslope3_low slope3 0 {slope3_on > 0.5 ? 1T : 1k}
rmag0_high pin mag0 {mag0_on > 0.5 ? 1k : 1T}
rmag0_low mag0 0 {mag0_on > 0.5 ? 1T : 1k}
rmag1_high pin mag1 {mag1_on > 0.5 ? 1k : 1T}
rmag1_low mag1 0 {mag1_on > 0.5 ? 1T : 1k}
rmag2_high pin mag2 {mag2_on > 0.5 ? 1k : 1T}
rmag2_low mag2 0 {mag2_on > 0.5 ? 1T : 1k}
rmag3_high pin mag3 {mag3_on > 0.5 ? 1k : 1T}
rmag3_low mag3 0 {mag3_on > 0.5 ? 1T : 1k}
rmag4_high pin mag4 {mag4_on > 0.5 ? 1k : 1T}
rmag4_low mag4 0 {mag4_on > 0.5 ? 1T : 1k}
