* function.sp: whole IP, trimmed at 27 C, every code at the corner
* ==============================================================================
* function.sp             whole IP at every output code
* ==============================================================================
* Each code is a transient from the supply ramp, and VBG and VOUT are their
* means over the last 10 us of 80 us; see trim.spice for why not an op.
* VOUT's record is written too, and the post refuses an output that moves by
* more than 1 mV peak to peak in that window, because one that oscillates
* about its code has the right mean. The buffer's input pair's margin of VDS
* over VDSAT at each code is read at the end of its transient.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice

.control
set wr_singlescale
set wr_vecnames
echo "" > function.dat
foreach output_code 0 1 2 3 4 5 6 7
  let code_select = $output_code + 0.5
  alter vcode_sel dc = $&code_select
  tran 50n 80u 0 100n
  meas tran vbg_now avg v(vbg) from=70u to=80u
  meas tran vout_now avg v(vout) from=70u to=80u
  * the buffer's input pair at the end, least VDS above VDSAT of its two sides
  let pair_margin = abs(@n.xdut.xip.xbuffer.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xip.xbuffer.xmp2.nsg13_hv_pmos[vdss])
  let pair_margin_other = abs(@n.xdut.xip.xbuffer.xmp3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xip.xbuffer.xmp3.nsg13_hv_pmos[vdss])
  if pair_margin_other < pair_margin
    let pair_margin = pair_margin_other
  end
  echo "code$output_code $&vbg_now $&vout_now $&pair_margin" >> function.dat
  wrdata function_code{$output_code}.dat v(vout)
  echo "code $output_code: VBG $&vbg_now V, VOUT $&vout_now V"
end
.endc
.end
