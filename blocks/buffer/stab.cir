* ==============================================================================
* stab.cir                  buffer loop gain by double injection at inn
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/buffer.spice
.include ../../spice/fbdiv.spice
.include ../../spice/pad_out.spice

* ------------------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
xrba  vdd ibiasa 0 rppd w=1u l=4420u
xrbb  vdd ibiasb 0 rppd w=1u l=4420u
vsel  sel 0 1.2
xrsa  sel inpa 0 rppd w=1u l=310u
xrsb  sel inpb 0 rppd w=1u l=310u

* ------------------------------------------------------------------------------
* Voltage injection copy
* ------------------------------------------------------------------------------
xbufa vdd 0 ibiasa inpa inna outa buffer
xdiva outa fba 0 fbdiv
xpada vdd 0 outa pada pad_out
cla   pada 0 1f
vinja inna fba dc 0 ac 1

* ------------------------------------------------------------------------------
* Current injection copy
* ------------------------------------------------------------------------------
xbufb vdd 0 ibiasb inpb innb outb buffer
xdivb outb fbb 0 fbdiv
xpadb vdd 0 outb padb pad_out
clb   padb 0 1f
vinjb innb fbb dc 0
iinjb 0 innb dc 0 ac 1

.control
foreach vin 0.5 1.2
  alter vsel dc = $vin
  foreach cload 1f 2.2p 10p 47p 100p 200p
    alter cla = $cload
    alter clb = $cload
    ac dec 20 10 100meg
    let tv = -v(fba)/v(inna)
    let ix = i(vinjb)
    let ti = ix/(1-ix)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fc = 0
    let f180 = 0
    let g180 = 0
    meas ac fc when tdb=0
    meas ac ph find tph at=fc
    let pm = 180 + ph
    meas ac f180 when tph=-180
    meas ac g180 find tdb at=f180
    let gm = -g180
    let a0 = tdb[0]
    echo "RESULT inp $vin cl $cload pm $&pm fc $&fc gm $&gm f180 $&f180 t0db $&a0"
  end
end
.endc
.end
