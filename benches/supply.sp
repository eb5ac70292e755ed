* supply.sp: idle supply current at every code, no load
* ==============================================================================
* supply.sp               idle supply current at every code
* ==============================================================================
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice

.control
echo "" > supply.dat
foreach code_now 0 1 2 3 4 5 6 7
  setplot const
  let output_code = $code_now
  let code_select = $code_now + 0.5
  alter vcode_sel dc = $&code_select
  tran 50n 150u 0 200n
  meas tran idd_avg avg i(vsup) from=130u to=150u
  meas tran vout_end find v(vout) at=150u
  let idd = -idd_avg
  echo "code$code_now $&idd $&vout_end" >> supply.dat
end
.endc
.end
