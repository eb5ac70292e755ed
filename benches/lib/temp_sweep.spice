* ==============================================================================
* temp_sweep.spice        every degree from -40 C to 125 C by dc sweeps
* ==============================================================================
* Two dc sweeps of temperature that start at the operating point at the
* temperature sweep_from, one down to -40 C and one up to 125 C (a start at
* either end runs the other alone). The start is Newton's, from the bench's
* nodesets, and each later degree a Newton solution from the degree before,
* so the sweeps follow the state they start in; the posts join them
* (addend/data.py) and refuse a jump between degrees, a degree left unsolved
* and a start from ngspice's transient fallback (optran). After that
* fallback Newton did not go on from its state and every later degree ran a
* transient of its own (the core alone at fast_hot, 2026-12-26), so the
* sweeps allow only one of 2 ns, which fails or is refused.
*
* Set before the include: sweep_from, the start in C; sweep_file, the name of
* the two files (NAME_down.dat and NAME_up.dat); and sweep_probes, the
* vectors they hold.
.control
optran 1 1 1 1n 2n 0
echo "temperature sweeps: $sweep_file"
set wr_singlescale
set wr_vecnames
setplot const
let sweep_start = $sweep_from
if sweep_start > -40
  dc temp $&sweep_start -40 -1
  wrdata {$sweep_file}_down.dat $sweep_probes
end
if sweep_start < 125
  dc temp $&sweep_start 125 1
  wrdata {$sweep_file}_up.dat $sweep_probes
end
.endc
