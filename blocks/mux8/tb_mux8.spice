mux8 with ladder and decoder
* ==============================================================================
* tb_mux8.spice             tap selection, leakage and pole at every code
* ==============================================================================
.include ../../sim/corners/tt.spice
.include ../../spice/ladder.spice
.include ../../spice/dec3to8.spice
.include ../../spice/mux8.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vbg t12 0 dc 1.2 ac 1

* Code pins
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

xdecoder vdd 0 code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 dec3to8

* Selected path
xladder t12 0 t5 t6 t7 t8 t9 t10 t11 ladder
xmux vdd 0 t5 t6 t7 t8 t9 t10 t11 t12 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 out mux8
cbuffer out 0 2p

* Unloaded reference ladder
xreference t12 0 r5 r6 r7 r8 r9 r10 r11 ladder
vreference t12 r12 0

* On-resistance probe
* A second mux runs from ideal tap voltages and sinks 1 uA at its output.
vprobe5  p5  0 0.5
vprobe6  p6  0 0.6
vprobe7  p7  0 0.7
vprobe8  p8  0 0.8
vprobe9  p9  0 0.9
vprobe10 p10 0 1.0
vprobe11 p11 0 1.1
vprobe12 p12 0 1.2
xprobe vdd 0 p5 p6 p7 p8 p9 p10 p11 p12 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 probe_out mux8
iprobe probe_out 0 1u

.control
* Loop state is made before the first analysis, so it stays in the const plot.
let supply = 0
let worst_leak_mv = 0
let worst_ron = 0
let worst_path_pole_mhz = 1e6
let code = 0
let tap = 0
op
let supply = v(vdd)
while code lt 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  op
  let tap = code + 5
  let out_v = v(out)
  let leak_mv = (v(out) - v(r$&tap)) * 1e3
  let ron = (v(p$&tap) - v(probe_out)) / 1u
  let ron_pole_mhz = 1 / (2 * pi * ron * 2p) / 1e6
  let tap_v = v(r$&tap)
  echo "code$&code{_}tap_v = $&tap_v"
  echo "code$&code{_}out_v = $&out_v"
  echo "code$&code{_}error_mv = $&leak_mv"
  echo "code$&code{_}ron_ohm = $&ron"
  if abs(leak_mv) gt worst_leak_mv
    let worst_leak_mv = abs(leak_mv)
  end
  if ron gt worst_ron
    let worst_ron = ron
  end
  ac dec 20 1k 1g
  meas ac low find vdb(out) at=1k
  let corner_db = low - 3
  meas ac pole when vdb(out)=$&corner_db fall=1
  let pole_mhz = pole / 1e6
  echo "code$&code{_}path_pole_mhz = $&pole_mhz"
  if pole_mhz lt worst_path_pole_mhz
    let worst_path_pole_mhz = pole_mhz
  end
  let code = code + 1
end
let mux_error_mv = worst_leak_mv
let ron_max_ohm = worst_ron
let ron_pole_min_mhz = 1 / (2 * pi * worst_ron * 2p) / 1e6
let path_pole_min_mhz = worst_path_pole_mhz
print mux_error_mv ron_max_ohm ron_pole_min_mhz path_pole_min_mhz
.endc
.end
