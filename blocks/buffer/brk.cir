* ==============================================================================
* brk.cir                   double injection against a plain break at the gate
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/buffer.spice
.include ../../spice/fbdiv.spice
.include ../../spice/pad_out.spice

* ------------------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xrba  vdd ibiasa 0 rppd w=1u l=4860u
xrbb  vdd ibiasb 0 rppd w=1u l=4860u
xrbc  vdd ibiasc 0 rppd w=1u l=4860u
vsel  sel 0 1.2
xrsa  sel inpa 0 rppd w=1u l=310u
xrsb  sel inpb 0 rppd w=1u l=310u
xrsc  sel inpc 0 rppd w=1u l=310u

* ------------------------------------------------------------------------------
* Double injection between fb and inn
* ------------------------------------------------------------------------------
xbufa vdd 0 ibiasa inpa inna outa buffer
xdiva outa fba 0 fbdiv
xpada vdd 0 outa pada pad_out
cla   pada 0 1f
vinja inna fba dc 0 ac 1

xbufb vdd 0 ibiasb inpb innb outb buffer
xdivb outb fbb 0 fbdiv
xpadb vdd 0 outb padb pad_out
clb   padb 0 1f
vinjb innb fbb dc 0
iinjb 0 innb dc 0 ac 1

* ------------------------------------------------------------------------------
* Plain break, source on the gate and fb left open at ac
* ------------------------------------------------------------------------------
* The inductor closes the loop for the operating point only.
xbufc vdd 0 ibiasc inpc innc outc buffer
xdivc outc fbc 0 fbdiv
xpadc vdd 0 outc padc pad_out
clc   padc 0 1f
lbrk  fbc innc 1e9
cbrk  innc acsrc 1
vbrk  acsrc 0 dc 0 ac 1

.control
foreach vin 0.5 1.2
  alter vsel dc = $vin
  foreach cload 1f 10p 200p
    alter cla = $cload
    alter clb = $cload
    alter clc = $cload
    ac dec 20 10 100meg
    let tv = -v(fba)/v(inna)
    let ix = i(vinjb)
    let ti = ix/(1-ix)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fc when tdb=0
    meas ac ph find tph at=fc
    let pm = 180 + ph
    let tn = -v(fbc)/v(innc)
    let tndb = db(tn)
    let tnph = 180/pi*cph(tn)
    meas ac fcn when tndb=0
    meas ac phn find tnph at=fcn
    let pmn = 180 + phn
    echo "RESULT inp $vin cl $cload double_injection pm $&pm fc $&fc plain_break pm $&pmn fc $&fcn"
  end
end
.endc
.end
