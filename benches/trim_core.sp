* trim_core.sp: bgr_core alone with the ladder's load, TRIM searched
* ==============================================================================
* trim_core.sp            core trim search, ladder load
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xcore vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core

* ladder load, the same rppd units as the ladder
xload1  vbg   load1  0 rppd w=2u l=192u b=0
xload2  load1 load2  0 rppd w=2u l=192u b=0
xload3  load2 load3  0 rppd w=2u l=192u b=0
xload4  load3 load4  0 rppd w=2u l=192u b=0
xload5  load4 load5  0 rppd w=2u l=192u b=0
xload6  load5 load6  0 rppd w=2u l=192u b=0
xload7  load6 load7  0 rppd w=2u l=192u b=0
xload8  load7 load8  0 rppd w=2u l=192u b=0
xload9  load8 load9  0 rppd w=2u l=192u b=0
xload10 load9 load10 0 rppd w=2u l=192u b=0
xload11 load10 load11 0 rppd w=2u l=192u b=0
xload12 load11 0     0 rppd w=2u l=192u b=0

* buffer bias input
xbias ibias ibias 0 0 sg13_hv_nmos w=2u l=2u

* the nodesets of nodesets.spice for the core, where the search's trials start
@NODESETS@

.include @ROOT@/benches/lib/trim.spice
.end
