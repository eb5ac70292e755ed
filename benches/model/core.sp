* core.sp: bgr_core with the ladder, VBG over temperature
* ==============================================================================
* core.sp                 model block run: bgr_core and its loads
* ==============================================================================
* The core is trimmed at 27 C and 3.3 V, then VBG is swept over every degree
* at the corner's supply from its operating point, as in the drift bench
* (benches/lib/temp_sweep.spice), from the nodesets of nodesets.spice.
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

@NODESETS@

.include @ROOT@/benches/lib/trim.spice

.control
set sweep_from = "$corner_temp"
set sweep_file = core
set sweep_probes = ( v(vbg) )
.endc
.include @ROOT@/benches/lib/temp_sweep.spice
.end
