ladder tap ratios
* ==============================================================================
* tb_ladder.spice           ladder tap ratios and current at one corner
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/ladder.spice

vbg vbg 0 1.2
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder

.control
op
let ladder_current_ua = -i(vbg)*1e6
print ladder_current_ua
let tap5_error_ppm = (v(t5)/v(vbg)*12/5 - 1)*1e6
let tap6_error_ppm = (v(t6)/v(vbg)*12/6 - 1)*1e6
let tap7_error_ppm = (v(t7)/v(vbg)*12/7 - 1)*1e6
let tap8_error_ppm = (v(t8)/v(vbg)*12/8 - 1)*1e6
let tap9_error_ppm = (v(t9)/v(vbg)*12/9 - 1)*1e6
let tap10_error_ppm = (v(t10)/v(vbg)*12/10 - 1)*1e6
let tap11_error_ppm = (v(t11)/v(vbg)*12/11 - 1)*1e6
print tap5_error_ppm tap6_error_ppm tap7_error_ppm tap8_error_ppm tap9_error_ppm tap10_error_ppm tap11_error_ppm
.endc
.end
