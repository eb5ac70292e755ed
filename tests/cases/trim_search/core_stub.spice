* ==============================================================================
* core_stub.spice         VBG as a known function of the trim code
* ==============================================================================
* VBG = v32 + step (code - 32) + bow (code - 32)^2, scaled by the supply so
* that the ramp starts it; the test sets v32, step and bow with .param.
.temp 27
.param vdd=3.3
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
bcore vbg 0 v = v(vdd) / 3.3 * ({v32} + {step} * (floor(v(trim_sel)) - 32)
+                + {bow} * (floor(v(trim_sel)) - 32) * (floor(v(trim_sel)) - 32))
