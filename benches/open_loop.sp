* open_loop.sp: core current into VBG against its load, VBG forced, loop open
* ==============================================================================
* open_loop.sp            no false state below the live window
* ==============================================================================
* A source forces VBG from 0 V to 1.13 V, just below the live window that
* every bench checks (1.136 V), which opens the self-bias loop at
* VBG. What the source must sink is what the core delivers (K I from MP3 and
* the start-up's share) less all that VBG feeds: the string, RB, the ladder
* and the shunt. It must stay above zero at every point, or the loaded core
* could rest there. Code 32, the ladder and the buffer's bias diode attached.
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xcore vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias bgr_core
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=4u ng=2      $ the buffer's bias diode
vforce vbg 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
dc vforce 0 1.13 0.01
let surplus = i(vforce)
wrdata open_loop.dat surplus
.endc
.end
