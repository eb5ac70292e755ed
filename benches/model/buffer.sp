* buffer.sp: buffer, fbdiv and pad from a held input, over temperature
* ==============================================================================
* buffer.sp               model block run: buffer gain and offset
* ==============================================================================
* The core is there only for the buffer's bias current, trimmed as in the
* core run. VSEL comes from a source through the 1.2 V code's tap resistance
* (six of the ladder's 25 kOhm units each way, 75 kOhm) and the mux's gate.
* Each transient holds VSEL at 0.60 V to 80 us, then at 0.65 V, so gain and
* offset come from one run per temperature. VSEL and VOUT are written in uV
* from 0.60 V and 1.20 V, then from 0.65 V and 1.30 V, because echo keeps
* six digits.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xcore   vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder

* held input
vin  vin 0 dc 0.6 pwl(0 0.6 80u 0.6 81u 0.65)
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

.control
set num_threads=1
option method=gear reltol=1e-4
alter vtrim_sel dc = @TRIM_SELECT@
echo "" > buffer.dat
foreach buffer_temp @TEMPS@
  option temp=$buffer_temp
  tran 50n 130u 0 100n
  meas tran vsel_low avg v(vsel) from=70u to=80u
  meas tran vout_low avg v(vout) from=70u to=80u
  meas tran vsel_high avg v(vsel) from=120u to=130u
  meas tran vout_high avg v(vout) from=120u to=130u
  let vsel_low_uv = (vsel_low - 0.6) * 1e6
  let vout_low_uv = (vout_low - 1.2) * 1e6
  let vsel_high_uv = (vsel_high - 0.65) * 1e6
  let vout_high_uv = (vout_high - 1.3) * 1e6
  echo "buffer $buffer_temp $&vsel_low_uv $&vout_low_uv $&vsel_high_uv $&vout_high_uv" >> buffer.dat
end
.endc
.end
