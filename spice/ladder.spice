* ==============================================================================
* ladder.spice              twelve-unit rppd divider on VBG
* ==============================================================================
.subckt ladder vbg vss t5 t6 t7 t8 t9 t10 t11

* Unit string
* Every unit must stay identical, because the kit adds a mean of one local sigma
* to each instance and only equal units cancel it in the tap ratios.
xr12 vbg t11 vss rppd w=2u l=192u b=0  ; 25 kOhm, 4 uA string at 1.2 V
xr11 t11 t10 vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr10 t10 t9  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr9  t9  t8  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr8  t8  t7  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr7  t7  t6  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr6  t6  t5  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr5  t5  t4  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr4  t4  t3  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr3  t3  t2  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr2  t2  t1  vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps
xr1  t1  vss vss rppd w=2u l=192u b=0  ; equal unit, area for 0.05 % taps

* Wire load estimate
cw_t4 t4 vss 3f
cw_t3 t3 vss 3f
cw_t2 t2 vss 3f
cw_t1 t1 vss 3f

.ends ladder
