* ==============================================================================
* core_stub_dead_op.spice VBG as a known function of the trim code, once started
* ==============================================================================
* As core_stub.spice, but VBG is 0 V until 5 us into a transient, so every
* operating point finds the stub in a zero state, as Newton may find the
* self-biased core, and only the search's transient trials see the code.
.temp 27
.param vdd=3.3
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
bcore vbg 0 v = (time > 5u) * v(vdd) / 3.3 * ({v32} + {step} * (floor(v(trim_sel)) - 32)
+                + {bow} * (floor(v(trim_sel)) - 32) * (floor(v(trim_sel)) - 32))
