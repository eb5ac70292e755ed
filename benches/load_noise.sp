* load_noise.sp: flicker noise of one amplifier load against its degeneration
* ==============================================================================
* load_noise.sp           one amplifier load, 0.1 Hz to 10 Hz drain current noise
* ==============================================================================
* The core amplifier's two loads give 96 % of the output noise power, and
* their drain current reaches VOUT through the cascodes unchanged, so the
* output noise of a load variant scales from this one device's current
* noise. The load is XMPL1 as drawn (8 um by 16 um) at its bias at tt
* (0.48 uA, read off the core at 27 C and 3.3 V); a source resistance RS
* degenerates it. A replica with the same RS, fed the same ideal current,
* sets the gate, through a noiseless 1 GOhm and 1 F so that the replica's
* own noise is gone above 1e-9 Hz. The drain sits 0.35 V below the source,
* inside saturation at every RS here.
* Run: sh scripts/run_deck.sh benches/load_noise.sp tt
.param iload=0.48u rs=52k
.param vdrain={vdd - rs*iload - 0.35}

vsup vdd 0 dc {vdd} ac 1

* replica diode, fed the load's current
ibias gr 0 dc {iload}
xmr gr gr lsr vdd sg13_hv_pmos w=8u l=16u ng=1
rr vdd lsr {rs} noisy=0
rg gr g 1e9 noisy=0
cg g 0 1

* the load
xm d g ls vdd sg13_hv_pmos w=8u l=16u ng=1
rs vdd ls {rs}
vmeas d dm dc 0
vd dm 0 dc {vdrain}
hout out 0 vmeas 1

.control
set num_threads=1
echo "rs_ohm id_a in_rms_a" > load_noise.dat
foreach r 52e3 290e3 500e3 1e6
  alterparam rs=$r
  reset
  op
  let id = i(vmeas)
  set id_text = "$&id"
  noise v(out) vsup dec 20 0.1 10 1
  let in_rms = onoise_total
  echo "$r $id_text $&in_rms" >> load_noise.dat
  destroy all
end
.endc
.end
