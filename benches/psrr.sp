* psrr.sp: supply rejection at the 1.2 V code
* ==============================================================================
* psrr.sp                 supply rejection at the 1.2 V code
* ==============================================================================
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} ac 1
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
* At ss MOS, bcs passives, 125 C and 2.7 V, Newton, gmin and source stepping
* failed with a gmin of 1e-12 S even from nodesets equal to the transient's
* end state on every node; true gmin stepping reaches the operating point
* with 1e-15 S.
option gmin=1e-15
op
echo "op $&v(vbg) $&v(vout)" > op.dat
ac dec 20 10 10meg
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
let vbg_re = real(v(vbg))
let vbg_im = imag(v(vbg))
wrdata psrr.dat vout_re vout_im vbg_re vbg_im

* 2.4 V code, from the same run: the buffer's two inputs see the most unequal
* source resistances there (fbdiv against the tap)
alter vcode_sel dc = 7.5
op
echo "op_code7 $&v(vbg) $&v(vout)" >> op.dat
ac dec 20 100 10k
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
wrdata psrr_code7.dat vout_re vout_im
.endc
.end
