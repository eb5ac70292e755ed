* core_ac.sp: bgr_core with the ladder, supply rejection and noise at VBG
* ==============================================================================
* core_ac.sp              model block run: VBG's rejection and noise
* ==============================================================================
* The operating point starts at the nodesets of op.spice, with its rshunt,
* which moved VBG by 4 uV against the temperature sweep of core.sp at tt.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} ac 1
xcore   vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder

* buffer bias input
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=4u ng=2

cw_vbg   vbg   0 20f
cw_ibias ibias 0 10f

.param optemp=@CORNER_TEMP@
@NODESETS@

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
alter vtrim_sel dc = @TRIM_SELECT@
op
let vbg_uv = (v(vbg) - 1.2) * 1e6
echo "op $&vbg_uv" > core_op.dat
ac dec 10 10 100k
let vbg_re = real(v(vbg))
let vbg_im = imag(v(vbg))
wrdata core_ac.dat vbg_re vbg_im
noise v(vbg) vsup dec 10 0.1 10
setplot previous
wrdata core_noise.dat onoise_spectrum
.endc
.end
