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

* collector-emitter voltage of each npn13G2 group of the core over the run;
* the drawn core's nets are flat, x/n named x_n
let vce_q1 = v(xdut.xip.xcore.xopen_c1) - v(xdut.xip.xcore.xopen_tail)
let vce_q2 = v(xdut.xip.xcore.xopen_c2) - v(xdut.xip.xcore.xopen_tail)
let vce_q3 = v(xdut.xip.xcore.xopen_c3)
let vce_q4 = v(xdut.xip.xcore.xopen_vq)
let vce_q5 = v(xdut.xip.xcore.xopen_xstart_c5)
let vce_qw = v(xdut.xip.xcore.xopen_xstart_cw) - v(xdut.xip.xcore.xopen_xstart_ew)
wrdata vce.dat vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_qw
.endc
.end
