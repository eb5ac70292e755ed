* supply_dip.sp: 2.4 V code with 200 pF through a 10 us dip to 1.2 V
* ==============================================================================
* supply_dip.sp           recovery after a supply dip
* ==============================================================================
* Untrimmed (code 32), to save the trim search: the check before the dip is
* the live window of VBG and VOUT within 1 % of twice VBG, since code 7
* selects the ladder's top tap. The dip to 1.2 V is below what the core's
* stack needs (a VBE, the cascodes and the mirror), so the core's current
* dies during it and the start-up must take hold again. The evidence is
* printed: the IP's supply current and the core's current (the drop across
* R1 over its nominal 13 kOhm) at the dip's bottom.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

.param dip_start=120u dip_edge=1u dip_hold=10u dip_level=1.2
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start+dip_edge} {dip_level}
+ {dip_start+dip_edge+dip_hold} {dip_level} {dip_start+2*dip_edge+dip_hold} {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
cload vout 0 200p
vdip_start dip_start_value 0 dc {dip_start}
vdip_end dip_end_value 0 dc {dip_start+2*dip_edge+dip_hold}
vdip_bottom dip_bottom_value 0 dc {dip_start+dip_edge+dip_hold}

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
let dip_start = @vdip_start[dc]
let dip_end = @vdip_end[dc]
let dip_bottom = @vdip_bottom[dc]
echo "dip $&dip_start $&dip_bottom $&dip_end" > dip.dat
save v(vout) v(vbg) v(vdd) i(vsup) v(xdut.xip.xcore.xopen_vx) v(xdut.xip.xcore.xopen_vn)
tran 20n 350u 0 200n
let idd = -i(vsup)
let r1_drop = v(xdut.xip.xcore.xopen_vx) - v(xdut.xip.xcore.xopen_vn)
wrdata supply_dip.dat v(vout) v(vbg) idd r1_drop
.endc
.end
