* buffer.sp: buffer, fbdiv and pad from a held input, over temperature
* ==============================================================================
* buffer.sp               model block run: buffer gain and offset
* ==============================================================================
* The core is there only for the buffer's bias current, trimmed as in the
* core run. VSEL comes from a source through the 1.2 V code's tap resistance
* (six of the ladder's 25 kOhm units each way, 75 kOhm) and the mux's gate.
* VSEL and VOUT are swept over every degree from the corner's operating
* point with the source at 0.60 V, and in a second session at 0.65 V, so
* gain and offset come from the two (benches/lib/temp_sweep.spice), from the
* nodesets of nodesets.spice, the buffer's included, with op.spice's rshunt
* of 1 TOhm on every node. Without the nodesets and rshunt, Newton needed
* gmin stepping at each degree at slow_cold, where the node between the
* Miller capacitor and its resistor read as singular, and did not go on from
* -40 C to -39 C there (2026-12-26). With the buffer's mirror at W/L = 1 a
* second start in the same session failed Newton, gmin and source stepping
* at slow_cold or fast_hot, whichever options were tried, and the start of
* the session at 0.65 V failed at slow_cold unless ngspice's dynamic gmin
* stepping took steps of 3 (gminfactor) in place of 10 (2026-12-27).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xcore   vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder

* held input
vin  vin 0 dc @VIN@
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
option method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
alter vtrim_sel dc = @TRIM_SELECT@
set sweep_from = "@CORNER_TEMP@"
set sweep_file = @SWEEP@
set sweep_probes = ( v(vsel) v(vout) )
.endc
.include @ROOT@/benches/lib/temp_sweep.spice
.end
