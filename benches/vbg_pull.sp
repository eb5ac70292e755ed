* vbg_pull.sp: 2.4 V code with 200 pF after the VBG pin is pulled through 2 kOhm
* ==============================================================================
* vbg_pull.sp             recovery after a pull on the VBG pin
* ==============================================================================
* Untrimmed (code 32), as supply_dip: the check before the pull is the live
* window of VBG and VOUT within 1 % of twice VBG. target_high = 1 pulls
* towards VDD - 0.1 V, where the core has held a false upper state, and
* target_high = 0 towards VSS.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

.param pull_start=120u pull_edge=100n pull=100u target_high=1 probe_resistance=2k
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
cload vout 0 200p

* probe on the VBG pin
* A B-source current rather than an sw switch: its conductance follows the
* PWL edges smoothly and is exactly zero once released, where a switch steps
* between ron and roff and still loads VBG through roff.
vprobe probe_on 0 dc 0 pwl(0 0 {pull_start} 0 {pull_start+pull_edge} 1
+ {pull_start+pull} 1 {pull_start+pull+pull_edge} 0)
btarget target 0 v = {target_high} * (v(vdd) - 0.1)
bprobe 0 vbg i = (v(target) - v(vbg)) / {probe_resistance} * v(probe_on)

* pull times for the control script
vpull_start pull_start_value 0 dc {pull_start}
vpull_hold  pull_hold_value  0 dc {pull_start+pull}
vpull_end   pull_end_value   0 dc {pull_start+pull+pull_edge}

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
let pull_start = @vpull_start[dc]
let pull_hold = @vpull_hold[dc]
let pull_end = @vpull_end[dc]
echo "pull $&pull_start $&pull_hold $&pull_end" > pull.dat

* 150 us after the release, more than the rows' 100 us whatever the pull
let stop = pull_end + 150u
save v(vout) v(vbg) i(vsup)
tran 20n $&stop 0 200n
let idd = -i(vsup)
wrdata vbg_pull.dat v(vout) v(vbg) idd
.endc
.end
