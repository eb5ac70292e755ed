* open_loop.sp: core current into VBG against its load, VBG forced, loop open
* ==============================================================================
* open_loop.sp            one live state on both start-up branches
* ==============================================================================
* A source forces VBG from 0 V to VDD, which opens the self-bias loop at
* VBG. What the source must sink is what the core delivers (K I from MP3 and
* the start-up's share) less all that VBG feeds: the string, RB, the ladder
* and the shunt. Below the live point it must stay above zero, above it
* below zero, or the loaded core could rest there. The start-up's output st
* is held at VDD (holding) for a sweep upwards and at VSS (released) for a
* sweep downwards, because between its two thresholds both states are
* valid; the comparator's own currents (MND's copy of the excess and MPSU's
* pull-up) tell where each branch agrees with Q5. Q5's current at the first
* release on the way up, against its live current, is the release margin. Code 32, the ladder and
* the buffer's bias diode attached.
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xcore vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias vg vg st bgr_core_open
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=4u ng=2      $ the buffer's bias diode
vforce vbg 0 dc 0
vst st 0 dc 0
vsupply_value supply_value 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e12
let top = @vsupply_value[dc]
echo "top $&top" > sweep.dat
save i(vforce) @n.xcore.xstart.xmnd.nsg13_hv_nmos[ids] @n.xcore.xstart.xmpsu.nsg13_hv_pmos[ids]
save @n.xcore.xstart.xmnc5.nsg13_hv_nmos[ids]

* holding, upwards from the dead state
alter vst dc = $&top
dc vforce 0 $&top 0.01
let surplus = i(vforce)
let excess = @n.xcore.xstart.xmnd.nsg13_hv_nmos[ids]
let pullup = abs(@n.xcore.xstart.xmpsu.nsg13_hv_pmos[ids])
let q5 = @n.xcore.xstart.xmnc5.nsg13_hv_nmos[ids]
wrdata holding.dat surplus excess pullup q5

* released, downwards from VDD
alter vst dc = 0
dc vforce $&top 0 -0.01
let surplus = i(vforce)
let excess = @n.xcore.xstart.xmnd.nsg13_hv_nmos[ids]
let pullup = abs(@n.xcore.xstart.xmpsu.nsg13_hv_pmos[ids])
let q5 = @n.xcore.xstart.xmnc5.nsg13_hv_nmos[ids]
wrdata released.dat surplus excess pullup q5
.endc
.end
