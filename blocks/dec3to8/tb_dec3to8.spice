dec3to8 truth table
* ==============================================================================
* tb_dec3to8.spice          every code through the decoder, one corner
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/dec3to8.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}

* Code drivers
* Each bit is a 0-to-vdd pulse through 1 kOhm, stepping CODE by one every 500 ns.
vcode0 drive0 0 pulse(0 {vdd} 500n 10n 10n 490n 1000n)
vcode1 drive1 0 pulse(0 {vdd} 1000n 10n 10n 990n 2000n)
vcode2 drive2 0 pulse(0 {vdd} 2000n 10n 10n 1990n 4000n)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

xdecoder vdd 0 code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 dec3to8

* Mux gate load
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
csel3 sel3 0 10f
csel4 sel4 0 10f
csel5 sel5 0 10f
csel6 sel6 0 10f
csel7 sel7 0 10f
cselb0 selb0 0 10f
cselb1 selb1 0 10f
cselb2 selb2 0 10f
cselb3 selb3 0 10f
cselb4 selb4 0 10f
cselb5 selb5 0 10f
cselb6 selb6 0 10f
cselb7 selb7 0 10f

.control
save v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7) i(vdd) v(vdd)
tran 1n 4000n

* Truth table
let supply = v(vdd)[0]
let truth_table_errors = 0
let worst_leak = 0
let code = 0
while code lt 8
  let sample = (code + 1) * 500n - 20n
  let start = sample - 200n
  let high = 0
  let selected = -1
  let j = 0
  while j lt 8
    meas tran level find v(sel$&j) at=$&sample
    meas tran levelb find v(selb$&j) at=$&sample
    if level gt 0.5 * supply
      let high = high + 1
      let selected = j
    end
    let want = (j eq code)
    if want
      let bad = (level lt 0.9 * supply) or (levelb gt 0.1 * supply)
    else
      let bad = (level gt 0.1 * supply) or (levelb lt 0.9 * supply)
    end
    if bad
      echo "mismatch at code $&code output $&j: sel $&level selb $&levelb"
      let truth_table_errors = truth_table_errors + 1
    end
    let j = j + 1
  end
  echo "code$&code{_}selected = $&selected"
  echo "code$&code{_}outputs_high = $&high"
  meas tran leak avg i(vdd) from=$&start to=$&sample
  if abs(leak) gt worst_leak
    let worst_leak = abs(leak)
  end
  let code = code + 1
end
let idle_current_na = worst_leak * 1e9
print truth_table_errors idle_current_na
.endc
.end
