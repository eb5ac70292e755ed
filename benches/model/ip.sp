* ip.sp: whole IP at the 1.2 V code over temperature, model's trim code
* ==============================================================================
* ip.sp                   whole IP against which the model is compared
* ==============================================================================
* The trim code is the one the core run found, so the IP and the model share
* the trim and differ only in how the blocks are put together. VOUT, VBG and
* VSEL are swept over every degree from the corner's operating point, as in
* the drift bench (benches/lib/temp_sweep.spice), from the nodesets of
* nodesets.spice.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/addend_ref.spice
.include @ROOT@/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.param optemp=@CORNER_TEMP@
@NODESETS@

.control
set num_threads=1
option method=gear reltol=1e-4
alter vtrim_sel dc = @TRIM_SELECT@
setplot const
let output_code = 1
.endc
.include @ROOT@/benches/lib/code.spice

.control
set sweep_from = "@CORNER_TEMP@"
set sweep_file = ip
set sweep_probes = ( v(vout) v(vbg) v(xdut.xip.vsel) )
.endc
.include @ROOT@/benches/lib/temp_sweep.spice
.end
