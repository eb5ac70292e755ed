* buffer_ac.sp: buffer, fbdiv and pad, supply rejection and noise, input held
* ==============================================================================
* buffer_ac.sp            model block run: buffer rejection and noise
* ==============================================================================
* The core is there only for the buffer's bias current, trimmed as in the
* core run. VSEL is held at 0.6 V through the 1.2 V code's tap resistance
* (75 kOhm of ladder and the mux's gate), whose noise is the ladder's. The
* operating point starts from the nodesets of op.spice, the buffer's
* included: without the buffer's, Newton, gmin and source stepping failed at
* slow_cold with its mirror at W/L = 1 (2026-12-27).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} ac 1
xcore   vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder

* held input
vin  vin 0 dc 0.6
rtap vin vsel 76.8k

xbuffer vdd 0 ibias vsel fb bout buffer
xfbdiv  bout fb 0 fbdiv
xpad    vdd 0 bout vout pad_out

* wire load estimate, as in the top level
cw_vbg   vbg   0 20f
cw_vsel  vsel  0 10f
cw_ibias ibias 0 10f
cw_bout  bout  0 20f
cw_fb    fb    0 10f

.param optemp=@CORNER_TEMP@
@NODESETS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
alter vtrim_sel dc = @TRIM_SELECT@
op
let vbg_uv = (v(vbg) - 1.2) * 1e6
let vout_uv = (v(vout) - 1.2) * 1e6
echo "op $&vbg_uv $&vout_uv" > buffer_op.dat
ac dec 10 10 100k
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
wrdata buffer_ac.dat vout_re vout_im
noise v(vout) vsup dec 10 0.1 10
setplot previous
wrdata buffer_noise.dat onoise_spectrum
.endc
.end
