* core_loop.sp: core shunt loop gain by double injection at the shunt gate
* ==============================================================================
* core_loop.sp            core shunt loop gain, Tian double injection
* ==============================================================================
* The loop is opened between the level-shift follower (amp) and the gate of
* the shunt (gate), so the follower still drives the shunt's gate
* capacitance. The ladder and a replica of the buffer's bias diode load the
* core as in the IP. Untrimmed (code 32): the loop does not depend on the
* code to first order, and the VBG window check proves the live state.
* The sweeps start at 1 mHz because T's lowest pole lies near 4 Hz at tt (T
* at 10 Hz is 67 degrees off its DC phase), and the Nyquist count needs T
* back on the real axis at the low end.
.include $ROOT/spice/bgr_core.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xcore vdd 0 vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias amp gate st bgr_core_open
xladder vbg 0 t5 t6 t7 t8 t9 t10 t11 ladder
xbias ibias ibias 0 0 sg13_hv_nmos w=4u l=4u ng=2      $ the buffer's bias diode

* operating point as in benches/lib/op.spice, for this hierarchy, with the
* same temperature slopes on the amplifier's nodes
.param optemp=27
.nodeset v(vbg)=1.2
+ v(xcore.pk)={vdd-1.04}         v(xcore.pkf)={vdd-1.04}
+ v(xcore.pl)={vdd-1.23-0.30e-3*(optemp-27)}
+ v(xcore.vcp)={vdd-1.28-0.64e-3*(optemp-27)}
+ v(xcore.vh)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.s1)={vdd-0.41-1.46e-3*(optemp-27)}
+ v(xcore.s2)={vdd-0.41-1.46e-3*(optemp-27)}
+ v(xcore.ls1)={vdd-0.21-0.73e-3*(optemp-27)}
+ v(xcore.ls2)={vdd-0.21-0.73e-3*(optemp-27)}
+ v(xcore.k2)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.k3)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.kt)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.kb)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.ki)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.vt)={vdd}              v(xcore.vcn)={2.09-1.26e-3*(optemp-27)}
+ v(xcore.vcq)={1.835-0.85e-3*(optemp-27)}
+ v(xcore.kq)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xcore.nb)=1.02               v(xcore.d1)={1.69-1.41e-3*(optemp-27)}
+ v(xcore.vq)={0.65-1.44e-3*(optemp-27)}
+ v(xcore.vx)={0.9-0.52e-3*(optemp-27)}
+ v(xcore.vn)=0.84               v(xcore.tail)={0.255+0.89e-3*(optemp-27)}
+ v(xcore.c1)=0.97               v(xcore.c2)=0.97
+ v(xcore.c3)={0.947-0.09e-3*(optemp-27)}  v(xcore.xstart.sn)={vdd-1.022+0.27e-3*(optemp-27)}
+ v(st)=0                     v(xcore.xstart.rl)={0.878-0.40e-3*(optemp-27)}
+ v(xcore.xstart.c5)={0.873-0.32e-3*(optemp-27)}
+ v(xcore.xstart.cw)={0.887-0.28e-3*(optemp-27)}
+ v(xcore.xstart.pw)={vdd-1.35-1.0e-3*(optemp-27)}
+ v(xcore.xstart.ew)={0.0253+0.09e-3*(optemp-27)}
+ v(xcore.xstart.h1)=0           v(xcore.xstart.h2)=0
+ v(gate)={0.76-0.51e-3*(optemp-27)}
+ v(xcore.rl1_1)={vdd-0.105-0.37e-3*(optemp-27)}
+ v(xcore.rl2_1)={vdd-0.105-0.37e-3*(optemp-27)}

* injection
vsense amp forward dc 0
iinj   0 forward dc 0 ac 0
vinj   gate forward dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* nodesets at the corner's temperature; reset drops the options
set corner_temp = "$temp"
alterparam optemp=$corner_temp
reset
option method=gear reltol=1e-4
option rshunt=1e12
optran 1 1 1 100n 100u 0
op
echo "vbg $&v(vbg)" > op.dat

* voltage injection
ac dec 20 1m 100meg
let vforward_re = real(v(forward))
let vforward_im = imag(v(forward))
let vreturn_re = real(v(gate))
let vreturn_im = imag(v(gate))
wrdata tian_v.dat vforward_re vforward_im vreturn_re vreturn_im

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1m 100meg
let iforward_re = real(i(vsense))
let iforward_im = imag(i(vsense))
let ireturn_re = -real(i(vinj))
let ireturn_im = -imag(i(vinj))
wrdata tian_i.dat iforward_re iforward_im ireturn_re ireturn_im
.endc
.end
