* function.sp: whole IP, trimmed at 27 C, every code at the corner
* ==============================================================================
* function.sp             whole IP at every output code
* ==============================================================================
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice

.control
echo "" > function.dat
foreach output_code 0 1 2 3 4 5 6 7
  foreach bit 0 1 2
    let level = floor($output_code / 2^$bit) - 2 * floor($output_code / 2^($bit + 1))
    if level > 0.5
      alter rcode{$bit}_up r=1k
      alter rcode{$bit}_dn r=1e12
    else
      alter rcode{$bit}_up r=1e12
      alter rcode{$bit}_dn r=1k
    end
  end
  op
  let vbg_now = v(vbg)
  let vout_now = v(vout)
  echo "code$output_code $&vbg_now $&vout_now" >> function.dat
  echo "code $output_code: VBG $&vbg_now V, VOUT $&vout_now V"
end
.endc
.end
