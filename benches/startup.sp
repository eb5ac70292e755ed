* startup.sp: 10 us supply ramp, 2.4 V code, 200 pF
* ==============================================================================
* startup.sp              power-up settling at the 2.4 V code
* ==============================================================================
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
cload vout 0 200p

.include $ROOT/benches/lib/trim.spice

.control
setplot const
let output_code = 7
.endc
.include $ROOT/benches/lib/code.spice

.control
set wr_singlescale
set wr_vecnames
tran 20n 200u 0 100n
wrdata startup.dat v(vout) v(vbg) v(vdd)
.endc
.end
