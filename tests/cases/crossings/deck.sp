* deck.sp: title line of a small bench
.include $ROOT/spice/addend_ref.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/benches/lib/pins.spice
vsup vdd 0 dc {vdd}
.end
