* ip.sp: whole IP at the 1.2 V code over temperature, model's trim code
* ==============================================================================
* ip.sp                   whole IP against which the model is compared
* ==============================================================================
* The trim code is the one the core run found, so the IP and the model share
* the trim and differ only in how the blocks are put together. VOUT, VBG and
* VSEL are written in uV from 1.200 V, 1.200 V and 0.600 V.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/addend_ref.spice
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.control
set num_threads=1
option method=gear reltol=1e-4
alter vtrim_sel dc = @TRIM_SELECT@
setplot const
let output_code = 1
.endc
.include @ROOT@/benches/lib/code.spice

.control
echo "" > ip.dat
foreach ip_temp @TEMPS@
  option temp=$ip_temp
  tran 50n 80u 0 100n
  meas tran vout_now avg v(vout) from=70u to=80u
  meas tran vbg_now avg v(vbg) from=70u to=80u
  meas tran vsel_now avg v(xdut.xip.vsel) from=70u to=80u
  let vout_uv = (vout_now - 1.2) * 1e6
  let vbg_uv = (vbg_now - 1.2) * 1e6
  let vsel_uv = (vsel_now - 0.6) * 1e6
  echo "ip $ip_temp $&vout_uv $&vbg_uv $&vsel_uv" >> ip.dat
end
.endc
.end
