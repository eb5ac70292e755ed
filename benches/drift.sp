* drift.sp: output drift at the 1.2 V code, trimmed once at 27 C
* ==============================================================================
* drift.sp                box-method drift at the 1.2 V code
* ==============================================================================
* Each temperature is a transient from the supply ramp, and VOUT and VBG are
* their means over the last 10 us of 80 us. A dc sweep of temperature from
* -40 C followed a branch that is not the live state, see trim.spice.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice

.control
setplot const
let output_code = 1
.endc
.include $ROOT/benches/lib/code.spice

.control
echo " temp-sweep v(vout) v(vbg)" > drift.dat
* With ngspice's gmin of 1e-12 S the start at 110 C of mismatch sample 4 on
* ff MOS with bcs passives cut its steps to 0.02 ns to 3 ns from 13 us on
* and had not finished after 30 minutes, while 109 C and 111 C ran through;
* at 1e-15 S it ran through and the other samples moved by at most
* 0.051 ppm/C, one step of the 10 uV printed (fast_hot and tt, 2026-12-26;
* doc/failures.rst, entry 33)
option gmin=1e-15
foreach drift_temp -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$drift_temp
  tran 50n 80u 0 100n
  meas tran vout_now avg v(vout) from=70u to=80u
  meas tran vbg_now avg v(vbg) from=70u to=80u
  echo " $drift_temp $&vout_now $&vbg_now" >> drift.dat
end
.endc
.end
