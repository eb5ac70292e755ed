* stability.sp: buffer loop gain by double injection at its inverting input
* ==============================================================================
* stability.sp            buffer loop gain, Tian double injection
* ==============================================================================
* The loop is opened between fbdiv's tap (fb) and the buffer's inverting
* input (inn), so fbdiv still sees the input pair's gate capacitance.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg fb inn
+    loop_ip

* one level of hierarchy as in addend_ref, so the nodesets of op.spice
* (xdut.xip.xcore...) reach the core
.subckt loop_ip vdd vss code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg fb inn
xip vdd vss code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg fb inn addend_ref_loop
.ends loop_ip
cload vout 0 {cload}
vcode code_value 0 dc {code}

* injection
vsense fb forward dc 0
iinj   0 forward dc 0 ac 0
vinj   inn forward dc 0 ac 1

* Untrimmed (code 32): the margin does not depend on the code within the
* trim range, so the post checks the live window before trim instead and no
* trim search is run. The operating point's nodesets follow optemp, which
* trim.spice would have set to the corner's temperature; reset drops the
* options, so they are set again.
.param optemp=27
.control
set corner_temp = "$temp"
alterparam optemp=$corner_temp
reset
option method=gear reltol=1e-4 temp=$corner_temp
.endc
.include $ROOT/benches/lib/op.spice

.control
let code_now = @vcode[dc]
set code_now = "$&code_now"
setplot const
let output_code = $code_now
.endc
.include $ROOT/benches/lib/code.spice

.control
set wr_singlescale
set wr_vecnames
echo "code $&output_code" > code.dat
op
echo "op $&v(vbg) $&v(vout)" > op.dat

* voltage injection
ac dec 20 100 100meg
let vforward_re = real(v(forward))
let vforward_im = imag(v(forward))
let vreturn_re = real(v(inn))
let vreturn_im = imag(v(inn))
wrdata tian_v.dat vforward_re vforward_im vreturn_re vreturn_im

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 100meg
let iforward_re = real(i(vsense))
let iforward_im = imag(i(vsense))
let ireturn_re = -real(i(vinj))
let ireturn_im = -imag(i(vinj))
wrdata tian_i.dat iforward_re iforward_im ireturn_re ireturn_im
.endc
.end
