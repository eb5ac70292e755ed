* drift.sp: output drift at the 1.2 V code, trimmed once at 27 C
* ==============================================================================
* drift.sp                box-method drift at the 1.2 V code
* ==============================================================================
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice
.include $ROOT/benches/lib/op.spice

.control
setplot const
let output_code = 1
.endc
.include $ROOT/benches/lib/code.spice

.control
set wr_singlescale
set wr_vecnames
op
dc temp -40 125 5
wrdata drift.dat v(vout) v(vbg)
.endc
.end
