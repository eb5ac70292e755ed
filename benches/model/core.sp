* core.sp: bgr_core with the ladder, VBG over temperature
* ==============================================================================
* core.sp                 model block run: bgr_core and its loads
* ==============================================================================
* The core is trimmed at 27 C and 3.3 V, then each temperature is a
* transient from the supply ramp at the corner's supply, as in the drift
* bench. VBG is written in uV from 1.200 V, because echo keeps six digits.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xcore   vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder

* buffer bias input
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=4u ng=2

cw_vbg   vbg   0 20f
cw_ibias ibias 0 10f

.include @ROOT@/benches/lib/trim.spice

.control
echo "" > core.dat
foreach core_temp @TEMPS@
  option temp=$core_temp
  tran 50n 80u 0 100n
  meas tran vbg_now avg v(vbg) from=70u to=80u
  let vbg_uv = (vbg_now - 1.2) * 1e6
  echo "vbg $core_temp $&vbg_uv" >> core.dat
end
.endc
.end
