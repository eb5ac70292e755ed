* ==============================================================================
* buffer.spice              two-stage Miller output buffer
* ==============================================================================
.subckt buffer vdd vss ibias inp inn out

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xmn0  ibias ibias vss   vss sg13_hv_nmos w=4u   l=4u  ng=2   $ 2 uA input diode, two 2 um fingers
xmn1  pbias ibias vss   vss sg13_hv_nmos w=10u  l=4u  ng=5   $ x2.5 of mn0 for the 5 uA PMOS reference
xmp0  pbias pbias vdd   vdd sg13_hv_pmos w=20u  l=2u  ng=4   $ 5 um fingers shared by every PMOS mirror

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xmp1  tail  pbias vdd   vdd sg13_hv_pmos w=40u  l=2u  ng=8   $ 10 uA tail, x2 of mp0
* The pair's wells go to vdd, not to tail. The body effect lifts tail by about
* 0.5 V, which leaves the NMOS mirror room at 0.5 V common mode.
xmp2  d1    inn   tail  vdd sg13_hv_pmos w=400u l=4u  ng=20  $ area for 1/f noise near 1.7 uV rms
xmp3  o1    inp   tail  vdd sg13_hv_pmos w=400u l=4u  ng=20  $ matched to mp2
* The mirror's VGS sets the pair's drain. W/L = 1 keeps it near 1.0 V at ss
* MOS and 125 C with the bias raised by fast resistors, where W/L = 0.25
* took 1.55 V and left the pair in triode.
xmn2  d1    d1    vss   vss sg13_hv_nmos w=40u  l=40u ng=4   $ long channel keeps gm, so its 1/f, low
xmn3  o1    d1    vss   vss sg13_hv_nmos w=40u  l=40u ng=4   $ matched to mn2

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
xmp4  out   pbias vdd   vdd sg13_hv_pmos w=160u l=2u  ng=32  $ 40 uA, x8 of mp0, VDSAT near 0.1 V for 2.4 V out at 2.7 V
xmn4  out   o1    vss   vss sg13_hv_nmos w=32u  l=4u  ng=4   $ VGS equals mn2's at 8x current, so no systematic offset
xcc   out   zc    cap_cmim w=100u l=100u                     $ 15 pF Miller capacitor sets the crossover
xrz   zc    o1    vss   rppd w=1u l=58u                      $ 15 kOhm, 3.5/gm of mn4, left-half-plane zero near 1 MHz

* ------------------------------------------------------------------------------
* Wire load estimate
* ------------------------------------------------------------------------------
cw_pbias pbias vss 5f
cw_tail  tail  vss 10f
cw_d1    d1    vss 10f
cw_o1    o1    vss 10f
cw_zc    zc    vss 5f

.ends buffer
