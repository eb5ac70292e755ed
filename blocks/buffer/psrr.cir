* ==============================================================================
* psrr.cir                  supply rejection from vdd to the pad, closed loop
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/buffer.spice
.include ../../spice/fbdiv.spice
.include ../../spice/pad_out.spice

* ------------------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------------------
vdd   vdd  0 dc {vdd} ac 1
vclean clean 0 dc {vdd}
xrb   bsup ibias 0 rppd w=1u l=4860u
vsel  sel  0 1.2
xrsel sel  inp 0 rppd w=1u l=310u

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
xbuf  vdd 0 ibias inp fb out buffer
xdiv  out fb 0 fbdiv
xpad  vdd 0 out pad pad_out
cl    pad 0 1f

* The bias resistor hangs either on the rippled vdd, as a worst case for the
* core's own rejection, or on a clean copy of it.
rbsup1 bsup vdd  1m
rbsup2 bsup clean 1g

.control
foreach cload 1f 200p
  alter cl = $cload
  foreach path 1 2
    if $path = 1
      alter rbsup1 = 1m
      alter rbsup2 = 1g
    else
      alter rbsup1 = 1g
      alter rbsup2 = 1m
    end
    ac dec 10 10 10meg
    let psr = -db(v(pad))
    meas ac psrr_1k find psr at=1k
    meas ac psrr_10k find psr at=10k
    meas ac psrr_100k find psr at=100k
    let vb = mag(v(bsup))
    meas ac bias_ripple find vb at=1k
    echo "RESULT cl $cload bias_ripple $&bias_ripple psrr_1k $&psrr_1k psrr_10k $&psrr_10k psrr_100k $&psrr_100k"
  end
end
.endc
.end
