* ==============================================================================
* dc.cir                    closed-loop accuracy, current and operating point
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/buffer.spice
.include ../../spice/fbdiv.spice
.include ../../spice/pad_out.spice

.param lbias=4860u

* ------------------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vddb  vdd  vddbuf 0
xrb   vdd  ibias 0 rppd w=1u l={lbias}
vib   ibias ibin 0
vsel  sel  0 1.2
xrsel sel  inp 0 rppd w=1u l=310u

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
xbuf  vddbuf 0 ibin inp fb out buffer
xdiv  out fb 0 fbdiv
xpad  vdd 0 out pad pad_out
cl    pad 0 200p

.control
let mos = 0
foreach scale 1 0.7 1.3
  alterparam lbias = {4860u/$scale}
  reset
  foreach vin 0.5 1.2
    alter vsel dc = $vin
    op
    let err = 1e3*(v(pad) - 2*v(inp))
    let ibuf = 1e6*i(vddb)
    let ib = 1e6*i(vib)
    let idiv = 1e6*v(out)/ (v(out) - v(fb)) * 0 + 1e6*(v(out)-v(fb))/1
    echo "RESULT scale $scale inp $vin err_mV $&err ibuf_uA $&ibuf ibias_uA $&ib out $&v(out) o1 $&v(xbuf.o1) d1 $&v(xbuf.d1) tail $&v(xbuf.tail)"
  end
end
alterparam lbias = 4860u
reset
foreach vin 0.5 1.2
  alter vsel dc = $vin
  op
  echo "OP inp $vin"
  foreach dev xmn0 xmn1 xmn2 xmn3 xmn4
    let id = @n.xbuf.{$dev}.nsg13_hv_nmos[ids]
    let gmid = @n.xbuf.{$dev}.nsg13_hv_nmos[gm]/id
    let vds = @n.xbuf.{$dev}.nsg13_hv_nmos[vds]
    let vdss = @n.xbuf.{$dev}.nsg13_hv_nmos[vdss]
    let vgs = @n.xbuf.{$dev}.nsg13_hv_nmos[vgs]
    echo "DEV $dev id $&id gmid $&gmid vgs $&vgs vds $&vds vdsat $&vdss"
  end
  foreach dev xmp0 xmp1 xmp2 xmp3 xmp4
    let id = @n.xbuf.{$dev}.nsg13_hv_pmos[ids]
    let gmid = @n.xbuf.{$dev}.nsg13_hv_pmos[gm]/id
    let vds = @n.xbuf.{$dev}.nsg13_hv_pmos[vds]
    let vdss = @n.xbuf.{$dev}.nsg13_hv_pmos[vdss]
    let vgs = @n.xbuf.{$dev}.nsg13_hv_pmos[vgs]
    echo "DEV $dev id $&id gmid $&gmid vgs $&vgs vds $&vds vdsat $&vdss"
  end
end
.endc
.end
