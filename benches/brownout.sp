* brownout.sp: 2.4 V code with 200 pF through a slow sag of VDD to 1.8 V
* ==============================================================================
* brownout.sp             recovery after a slow supply brown-out
* ==============================================================================
* Untrimmed (code 32), as supply_dip: the check before the brown-out is the
* live window of VBG and VOUT within 1 % of twice VBG. Unlike the dip, the
* supply falls and rises slowly, so the core and the start-up pass through
* every supply between 1.8 V and the corner's at a crawl.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

.param brownout_start=120u brownout_edge=50u brownout_hold=50u brownout_level=1.8
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd} {brownout_start} {vdd}
+ {brownout_start+brownout_edge} {brownout_level}
+ {brownout_start+brownout_edge+brownout_hold} {brownout_level}
+ {brownout_start+2*brownout_edge+brownout_hold} {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
cload vout 0 200p

* brown-out times for the control script
vlow_start low_start_value 0 dc {brownout_start}
vlow_hold  low_hold_value  0 dc {brownout_start+brownout_edge+brownout_hold}
vlow_end   low_end_value   0 dc {brownout_start+2*brownout_edge+brownout_hold}

.control
setplot const
let output_code = 7
.endc
.include $ROOT/benches/lib/code.spice

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
let low_start = @vlow_start[dc]
let low_hold = @vlow_hold[dc]
let low_end = @vlow_end[dc]
echo "low $&low_start $&low_hold $&low_end" > low.dat

* 150 us after the supply is back, more than the rows' 100 us
let stop = low_end + 150u
save v(vout) v(vbg) i(vsup)
tran 20n $&stop 0 200n
let idd = -i(vsup)
wrdata brownout.dat v(vout) v(vbg) idd
.endc
.end
