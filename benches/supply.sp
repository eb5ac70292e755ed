* supply.sp: idle supply current at every code, no load
* ==============================================================================
* supply.sp               idle supply current at every code
* ==============================================================================
* One transient from the supply ramp walks every code: code 0 until 100 us,
* then each code for 30 us, and the current and VOUT are averaged over the
* last 20 us of each step, so the core starts once instead of once per code.
* The current at each code matched that of a separate 150 us transient per
* code within 1 nA at tt.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice

.control
* code steps, 10 ns edges
alter @vcode_sel[pwl] = [ 0 0.5 100u 0.5 100.01u 1.5 130u 1.5 130.01u 2.5 160u 2.5 160.01u 3.5 190u 3.5 190.01u 4.5 220u 4.5 220.01u 5.5 250u 5.5 250.01u 6.5 280u 6.5 280.01u 7.5 ]
tran 50n 310u 0 200n

echo "" > supply.dat
foreach code_now 0 1 2 3 4 5 6 7
  let step_end = 100u + 30u * $code_now
  let window_start = step_end - 20u
  meas tran idd_avg avg i(vsup) from=$&window_start to=$&step_end
  meas tran vout_avg avg v(vout) from=$&window_start to=$&step_end
  let idd = -idd_avg
  echo "code$code_now $&idd $&vout_avg" >> supply.dat
end
.endc
.end
