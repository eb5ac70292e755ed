* vbg_step.sp: VBG's response to a small current step into the VBG pin
* ==============================================================================
* vbg_step.sp             damping of the core's closed loops
* ==============================================================================
* The whole IP, closed, from its operating point (the nodesets of op.spice,
* Newton's, as the post checks). 2 us in, a current of i_step steps into the
* VBG pin through 10 ns, and VBG is recorded for 20 us after it; the post
* takes the damping ratio of its dominant pair from the ratio of successive
* extrema about the final value, the mean of the last 8 us. The response
* settles within about 10 us of the step, and over the 24 runs of the damping
* row at tt, slow_cold and fast_hot a record of 60 us after the step gave the
* same damping ratios within 0.0003. The step is small beside the core's
* current (I is about 4 uA, the shunt 5 uA to 20 uA) so that the answer is
* the small-signal one. The code, the output load and the pin's capacitance come from the
* row: at the 2.4 V code the multiplexer and the buffer's input sit on the
* ladder's top tap, and 2 pF on the pin is the most the ports table allows.
* Untrimmed (code 32), as the stability bench: the loops do not depend on the
* trim within its range, and the post checks the live window before trim.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd}
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
cload vout 0 {cload}
vcode code_value 0 dc {code}
vpin pin_value 0 dc {pin}
vistep istep_value 0 dc {i_step}

* current into the VBG pin
istep 0 vbg dc 0 pwl(0 0 2u 0 2.01u {i_step})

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
* the pin's capacitance of pins.spice, as the row sets it
let pin_now = @vpin[dc]
alter cvbg_pin = $&pin_now
let step_now = @vistep[dc]
echo "code $&output_code" > code.dat
echo "step 2e-6 $&step_now $&pin_now" > step.dat
tran 10n 22u 0 10n
let vbg_op = v(vbg)[0]
let vout_op = v(vout)[0]
echo "op $&vbg_op $&vout_op" > op.dat
wrdata vbg_step.dat v(vbg)
.endc
.end
