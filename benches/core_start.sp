* core_start.sp: core with the ladder after a supply ramp
* ==============================================================================
* core_start.sp           core start-up after a supply ramp
* ==============================================================================
* Untrimmed on purpose: the figure is the settling of whatever VBG the core
* holds, and the window check on that value proves it is the live state.
* The drawn core's devices are renumbered in its extraction, so the bias
* figures come from a schematic copy of the core (bgr_core_open with its
* loop closed, the ladder and the buffer's bias diode) on the same supply
* in the same run.
.include $ROOT/spice/addend_ref.spice
.include $ROOT/spice/bgr_core.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
vramp ramp_value 0 dc {ramp}

* schematic copy for the bias figures
xcopy vdd 0 vbg_copy trim0 trim1 trim2 trim3 trim4 trim5 ibias_copy gate_copy gate_copy st_copy
+     bgr_core_open
xcopy_ladder vbg_copy 0 copy5 copy6 copy7 copy8 copy9 copy10 copy11 ladder
xcopy_bias ibias_copy ibias_copy 0 0 sg13_hv_nmos w=4u l=4u ng=2

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
let ramp = @vramp[dc]
echo "ramp $&ramp" > ramp.dat
* 120 us after the ramp, four settling limits; the last 20 us must be flat
let stop = ramp + 120u
* steps of a hundredth of the 10 us ramp: a two-thousandth took six to eight
* times as long on the extracted core and moved settle_us by less than 0.8 us
* (15.2 us against 16.0 us at tt, 2026-12-25)
let step = ramp / 100
if step > 500n
  let step = 500n
end

* end-of-run bias of the schematic copy
save v(vbg) v(vbg_copy) v(xcopy.xstart.c5)
save @n.xcopy.xmnc3.nsg13_hv_nmos[ids]
save @n.xcopy.xstart.xmni.nsg13_hv_nmos[ids]
save @n.xcopy.xmx.nsg13_hv_nmos[ids] @n.xcopy.xmxg.nsg13_hv_nmos[ids]
* every current source and cascode of the copy (the diodes MN7, MPV and MNB
* and the switches are left out): VDS and VDSAT at the end
set headroom_pmos = ( xmpl1 xmpl2 xmpc1 xmpc2 xmp2 xmp2c xmp3 xmp3c xmpt xmptc xmpb xmpbc xmpq xmpqc xmpi xmpic )
set headroom_nmos = ( xmnc1 xmnc2 xmnc3 xmnt xmnfs xmnv )
foreach dev $headroom_pmos
  save @n.xcopy.{$dev}.nsg13_hv_pmos[vds] @n.xcopy.{$dev}.nsg13_hv_pmos[vdss]
end
foreach dev $headroom_nmos
  save @n.xcopy.{$dev}.nsg13_hv_nmos[vds] @n.xcopy.{$dev}.nsg13_hv_nmos[vdss]
end
tran $&step $&stop 0 $&step
wrdata core_start.dat v(vbg) v(vbg_copy)

let last = length(time) - 1
let q5_vce = v(xcopy.xstart.c5)[last]
let core_current = @n.xcopy.xmnc3.nsg13_hv_nmos[ids][last]
let injection = @n.xcopy.xstart.xmni.nsg13_hv_nmos[ids][last]
let shunt = @n.xcopy.xmx.nsg13_hv_nmos[ids][last]
* the upper-state guard, from VDD into MX's gate, which the live state must leave nearly off
let guard = @n.xcopy.xmxg.nsg13_hv_nmos[ids][last]
let vbg_copy_end = v(vbg_copy)[last]
echo "vbg_copy $&vbg_copy_end" > core_op.dat
echo "q5_vce $&q5_vce" >> core_op.dat
echo "core_current $&core_current" >> core_op.dat
echo "injection $&injection" >> core_op.dat
echo "shunt_current $&shunt" >> core_op.dat
echo "guard_current $&guard" >> core_op.dat
let cascode_vds = @n.xcopy.xmpc1.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmpc1.nsg13_hv_pmos[vdss][last]
echo "cascode_xmpc1 $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmpc2.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmpc2.nsg13_hv_pmos[vdss][last]
echo "cascode_xmpc2 $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmp2c.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmp2c.nsg13_hv_pmos[vdss][last]
echo "cascode_xmp2c $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmp3c.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmp3c.nsg13_hv_pmos[vdss][last]
echo "cascode_xmp3c $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmptc.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmptc.nsg13_hv_pmos[vdss][last]
echo "cascode_xmptc $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmpbc.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmpbc.nsg13_hv_pmos[vdss][last]
echo "cascode_xmpbc $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmpqc.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmpqc.nsg13_hv_pmos[vdss][last]
echo "cascode_xmpqc $&cascode_vds $&cascode_vdsat" >> core_op.dat
let cascode_vds = @n.xcopy.xmpic.nsg13_hv_pmos[vds][last]
let cascode_vdsat = @n.xcopy.xmpic.nsg13_hv_pmos[vdss][last]
echo "cascode_xmpic $&cascode_vds $&cascode_vdsat" >> core_op.dat

* Q2's collector cascode, whose drain is the loads' gate pl
let cascode_vds = @n.xcopy.xmnc2.nsg13_hv_nmos[vds][last]
let cascode_vdsat = @n.xcopy.xmnc2.nsg13_hv_nmos[vdss][last]
echo "collector_xmnc2 $&cascode_vds $&cascode_vdsat" >> core_op.dat
foreach dev $headroom_pmos
  let device_vds = @n.xcopy.{$dev}.nsg13_hv_pmos[vds][last]
  let device_vdsat = @n.xcopy.{$dev}.nsg13_hv_pmos[vdss][last]
  echo "headroom_$dev $&device_vds $&device_vdsat" >> core_op.dat
end
foreach dev $headroom_nmos
  let device_vds = @n.xcopy.{$dev}.nsg13_hv_nmos[vds][last]
  let device_vdsat = @n.xcopy.{$dev}.nsg13_hv_nmos[vdss][last]
  echo "headroom_$dev $&device_vds $&device_vdsat" >> core_op.dat
end
.endc
.end
