* ==============================================================================
* noise.cir                 0.1 Hz to 10 Hz noise at the 2.4 V code
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/buffer.spice
.include ../../spice/fbdiv.spice
.include ../../spice/pad_out.spice

* ------------------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
xrb   vdd  ibias 0 rppd w=1u l=4860u
vsel  sel  0 dc 1.2 ac 1
xrsel sel  inp 0 rppd w=1u l=310u

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
xbuf  vdd 0 ibias inp fb out buffer
xdiv  out fb 0 fbdiv
xpad  vdd 0 out pad pad_out
cl    pad 0 200p

.control
option noiseprint
noise v(pad) vsel dec 10 0.1 10 1
print all > noise_all.txt
let vout_uvrms = onoise_total*1e6
let vin_uvrms = inoise_total*1e6
echo "RESULT out_uVrms $&vout_uvrms in_uVrms $&vin_uvrms"
setplot noise1
let s1 = onoise_spectrum[10]*1e9
echo "RESULT density_1Hz_nV $&s1"
.endc
.end
