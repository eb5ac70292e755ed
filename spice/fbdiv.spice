* ==============================================================================
* fbdiv.spice               gain-of-two feedback divider
* ==============================================================================
.subckt fbdiv out fb vss

* ------------------------------------------------------------------------------
* Upper half
* ------------------------------------------------------------------------------
xru1  out  u1   vss rppd w=2u l=460u   $ 60 kOhm unit, 2 um wide for 1/f noise
xru2  u1   u2   vss rppd w=2u l=460u   $ same unit
xru3  u2   u3   vss rppd w=2u l=460u   $ same unit
xru4  u3   fb   vss rppd w=2u l=460u   $ same unit

* ------------------------------------------------------------------------------
* Lower half
* ------------------------------------------------------------------------------
xrl1  fb   l1   vss rppd w=2u l=460u   $ same unit
xrl2  l1   l2   vss rppd w=2u l=460u   $ same unit
xrl3  l2   l3   vss rppd w=2u l=460u   $ same unit
xrl4  l3   vss  vss rppd w=2u l=460u   $ same unit

* ------------------------------------------------------------------------------
* Input pole compensation
* ------------------------------------------------------------------------------
xcff  out  fb   cap_cmim w=50u l=50u   $ 3.75 pF, 1.3x the buffer inn capacitance (2.9 pF)

* ------------------------------------------------------------------------------
* Wire load estimate
* ------------------------------------------------------------------------------
cw_u1 u1 vss 3f
cw_u2 u2 vss 3f
cw_u3 u3 vss 3f
cw_l1 l1 vss 3f
cw_l2 l2 vss 3f
cw_l3 l3 vss 3f

.ends fbdiv
