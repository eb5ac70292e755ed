* core_start.sp: core with the ladder after a supply ramp
* ==============================================================================
* core_start.sp           core start-up after a supply ramp
* ==============================================================================
* Untrimmed on purpose: the figure is the settling of whatever VBG the core
* holds, and the window check on that value proves it is the live state.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
vramp ramp_value 0 dc {ramp}

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
let ramp = @vramp[dc]
echo "ramp $&ramp" > ramp.dat
let stop = ramp + 200u
let step = ramp / 2000
if step > 200n
  let step = 200n
end
tran $&step $&stop 0 $&step
wrdata core_start.dat v(vbg)
.endc
.end
