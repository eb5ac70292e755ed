* ==============================================================================
* nodesets.spice          nodesets of the whole IP's live state
* ==============================================================================
* The self-biased core has a zero-current state, and Newton, gmin and source
* stepping from zero fail on it or land in it, so the core's nodes get
* nodesets near the live state, written from VDD for the nodes that hang from
* it so that one set serves every corner. Every bench checks VBG and VOUT, so
* a wrong state gives no figure. op.spice adds the transient fallback for the
* benches that need one operating point; the temperature sweeps take these
* alone.
* The levels that follow a VBE or a VDSAT move with temperature, so their
* nodesets carry a slope, from the transients' end states at -40 C and
* 125 C; optemp (declared in trim.spice) is the temperature of the
* operating point, which trim.spice sets when it puts the corner back. At
* the crossing of ff MOS, bcs passives, 125 C and 2.7 V Newton still fails
* with them; it converged there only from nodesets equal to a transient's
* end state on every core node.
* The core is simulated as extracted, whose flat nets join the instance path
* with '_' (xopen_pk for xopen.pk).
.nodeset v(vbg)=1.2
+ v(xdut.xip.xcore.xopen_pk)={vdd-1.04}
+ v(xdut.xip.xcore.xopen_pkf)={vdd-1.04}
+ v(xdut.xip.xcore.xopen_pl)={vdd-1.23-0.30e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vcp)={vdd-1.28-0.64e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vh)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_s1)={vdd-0.41-1.46e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_s2)={vdd-0.41-1.46e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_ls1)={vdd-0.21-0.73e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_ls2)={vdd-0.21-0.73e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_k2)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_k3)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_kt)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_kb)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_ki)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vt)={vdd}
+ v(xdut.xip.xcore.xopen_vcn)={2.09-1.26e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vcq)={1.835-0.85e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_kq)={vdd-0.33-1.15e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_nb)=1.02
+ v(xdut.xip.xcore.xopen_d1)={1.69-1.41e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vq)={0.65-1.44e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vx)={0.9-0.52e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_vn)={0.84-0.71e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_tail)={0.255+0.89e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_c1)=0.97
+ v(xdut.xip.xcore.xopen_c2)=0.97
+ v(xdut.xip.xcore.xopen_c3)={0.947-0.09e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_xstart_sn)={vdd-1.022+0.27e-3*(optemp-27)}
+ v(xdut.xip.xcore.st)=0
+ v(xdut.xip.xcore.xopen_xstart_rl)={0.878-0.40e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_xstart_c5)={0.873-0.32e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_xstart_cw)={0.887-0.28e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_xstart_pw)={vdd-1.35-1.0e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_xstart_ew)={0.0253+0.09e-3*(optemp-27)}
+ v(xdut.xip.xcore.xopen_xstart_h1)=0
+ v(xdut.xip.xcore.xopen_xstart_h2)=0
+ v(xdut.xip.xcore.vg)={0.76-0.51e-3*(optemp-27)}

* buffer, at the 1.2 V code; the model's core deck drops this card
.nodeset v(vout)=1.2             v(xdut.xip.bout)=1.2
+ v(xdut.xip.vsel)=0.6
+ v(xdut.xip.ibias)=0.79         v(xdut.xip.xbuffer.pbias)={vdd-0.83}
+ v(xdut.xip.xbuffer.tail)=1.83  v(xdut.xip.xbuffer.d1)=0.91
+ v(xdut.xip.xbuffer.o1)=0.91    v(xdut.xip.xbuffer.zc)=0.91

