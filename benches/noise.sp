* noise.sp: output noise density at the 2.4 V code
* ==============================================================================
* noise.sp                0.1 Hz to 10 Hz output noise
* ==============================================================================
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref

.include $ROOT/benches/lib/trim.spice
.include $ROOT/benches/lib/op.spice

.control
setplot const
let output_code = 7
.endc
.include $ROOT/benches/lib/code.spice

.control
set wr_singlescale
set wr_vecnames
op
echo "op $&v(vbg) $&v(vout)" > op.dat
noise v(vout) vsup dec 50 0.05 20
setplot previous
wrdata noise.dat onoise_spectrum

* density by device at 1 Hz; a single point makes no integrated plot, so the
* densities are the current plot
noise v(vout) vsup lin 1 1 1 1
set filetype=ascii
write noise_1hz.raw
.endc
.end
