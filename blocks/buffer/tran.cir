* ==============================================================================
* tran.cir                  start-up from a supply ramp and input steps, 200 pF
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/buffer.spice
.include ../../spice/fbdiv.spice
.include ../../spice/pad_out.spice

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------------------
vdd   vdd  0 pwl(0 0 10u {vdd})
vddb  vdd  vddbuf 0
xrb   vdd  ibias 0 rppd w=1u l=4860u
vsel  sel  0 pwl(0 0 10u 1.2 150u 1.2 150.01u 0.5 250u 0.5 250.01u 1.2)
xrsel sel  inp 0 rppd w=1u l=310u

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
xbuf  vddbuf 0 ibias inp fb out buffer
xdiv  out fb 0 fbdiv
xpad  vdd 0 out pad pad_out
cl    pad 0 200p

.control
save v(pad) v(out) i(vddb)
tran 20n 350u
meas tran vfin1 avg v(pad) from=145u to=150u
meas tran vfin2 avg v(pad) from=245u to=250u
meas tran vfin3 avg v(pad) from=345u to=350u
let tol1 = 0.005*vfin1
let tol2 = 0.005*vfin2
let tol3 = 0.005*vfin3
let e1 = abs(v(pad) - vfin1) - tol1
let e2 = abs(v(pad) - vfin2) - tol2
let e3 = abs(v(pad) - vfin3) - tol3
meas tran ts1 when e1=0 cross=last from=0 to=150u
meas tran ts2 when e2=0 cross=last from=150u to=250u
meas tran ts3 when e3=0 cross=last from=250u to=350u
let startup_us = (ts1 - 10u)*1e6
let down_us = (ts2 - 150u)*1e6
let up_us = (ts3 - 250u)*1e6
meas tran vmax1 max v(pad) from=10u to=150u
meas tran vmin2 min v(pad) from=150u to=250u
meas tran vmax3 max v(pad) from=250u to=350u
meas tran ipeak max i(vddb) from=0 to=350u
meas tran iidle avg i(vddb) from=140u to=150u
echo "RESULT vfinal $&vfin1 startup_settle_us $&startup_us overshoot_mV $&{(vmax1-vfin1)*1e3}"
echo "RESULT vfinal $&vfin2 step_down_settle_us $&down_us undershoot_mV $&{(vfin2-vmin2)*1e3}"
echo "RESULT vfinal $&vfin3 step_up_settle_us $&up_us overshoot_mV $&{(vmax3-vfin3)*1e3}"
echo "RESULT idle_uA $&{iidle*1e6} peak_uA $&{ipeak*1e6}"
.endc
.end
