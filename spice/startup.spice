* ==============================================================================
* startup.spice           always-on start-up for the bandgap core
* ==============================================================================
* The injection is released on a copy of I taken from Q5 beside the string
* diode, and never on the level of VBG, because the loaded core can rest
* near 0.8 V. Q5 sees no injected current, so the release can't hold itself.
* Once released, Q5's copy outruns MPS and Q5 saturates (VCE near 30 mV at
* every corner), so its base current can load vq; this is still open.

.subckt startup vdd vss pk vcp vg vq vcn

* release sense
XMPS   sn  vss vdd vdd sg13_hv_pmos w=0.5u l=32u ng=1       $ about 1.4 uA, nearly flat over corners
XMNC5  sn  vcn c5  vss sg13_hv_nmos w=8u l=1u ng=2          $ cascode, same density as the pair's
XQ5_1  c5  vq  vss vss npn13G2 Nx=1 selft=0                         $ four Q4 units carry I/2, so release
XQ5_2  c5  vq  vss vss npn13G2 Nx=1 selft=0                         $ comes near 70 % of I at tt
XQ5_3  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_4  c5  vq  vss vss npn13G2 Nx=1 selft=0

* injection
XMNI   pk  sn  vss vss sg13_hv_nmos w=0.5u l=40u ng=1       $ a few uA out of the current-amplifier diode
XMNIC  vcp sn  vss vss sg13_hv_nmos w=0.5u l=40u ng=1       $ turns the PMOS cascodes on
XMNG   vg  sn  vss vss sg13_hv_nmos w=1u l=2u ng=1          $ holds the shunt off while starting

* wire load estimate
Cw_sn  sn  vss 3f
Cw_c5  c5  vss 3f

.ends startup
