* drift.sp: output drift at the 1.2 V code, trimmed once at 27 C
* ==============================================================================
* drift.sp                box-method drift at the 1.2 V code
* ==============================================================================
* VOUT and VBG at every degree from -40 C to 125 C, from dc sweeps of
* temperature that start at the corner's operating point, down to -40 C
* and up to 125 C (one of them alone at a corner at either end). The start
* is Newton's from the nodesets of op.spice, and each later degree a Newton
* solution from the degree before, so the sweeps follow the live state: the
* core has no other state near it (design review S-2), and a step onto
* another would show as a jump, which the post refuses, as it does a degree
* left unsolved. The first version of the bench ran a transient from the
* supply ramp at each of 13 temperatures and averaged its last 10 us of
* 80 us, printed to six digits. At tt the sweeps read 3 uV to 17 uV above
* those prints at their temperatures, and 8.457 ppm/C over every degree
* against the transients' 8.489 (2026-12-26). A dc sweep of
* temperature from -40 C once followed a branch that was not the live
* state, in the first version's core with its upper state.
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

.include $ROOT/benches/lib/op.spice

.control
set sweep_file = drift
set sweep_probes = ( v(vout) v(vbg) )
.endc
.include $ROOT/benches/lib/temp_sweep.spice
.end
