* drift.sp: output drift at one code, trimmed once at 27 C
* ==============================================================================
* drift.sp                box-method drift at one output code
* ==============================================================================
* The code is the row's (1, the 1.2 V code, unless the row names another).
* VOUT and VBG at 13 temperatures from -40 C to 125 C at the corner's
* supply, each from an operating point, as the trim search takes its trials
* (benches/lib/trim.spice): Newton from the nodesets of nodesets.spice, then
* gmin and source stepping, then ngspice's transient fallback (optran) from
* a supply ramp of 10 us to 80 us; a point whose VBG still lies outside the
* live window is run again as a transient from the supply ramp, whose mean
* over its last 10 us is taken and whose VBG must stay within 1 mV there. The
* post counts the points that came from a transient. The first version of
* the bench ran that transient at every temperature; at tt the operating
* points read 3 uV to 17 uV above its prints (2026-12-26). dc sweeps of
* temperature from one operating point, tried first, failed to start by
* Newton at fast_hot for mismatch sample 9 and at slow_cold for sample 8,
* from the corner's temperature and from 27 C, and after ngspice's transient
* fallback a dc sweep did not go on by Newton (make corners and copies of its
* runs, 2026-12-26).
.include $ROOT/spice/addend_ref.spice
.include $ROOT/benches/lib/pins.spice

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 code0 code1 code2 trim0 trim1 trim2 trim3 trim4 trim5 vout vbg addend_ref
.param code=1
vcode code_value 0 dc {code}

.include $ROOT/benches/lib/trim.spice

.control
let code_now = @vcode[dc]
set code_now = "$&code_now"
setplot const
let output_code = $code_now
echo "code $&output_code" > code.dat
.endc
.include $ROOT/benches/lib/code.spice

.include $ROOT/benches/lib/nodesets.spice

.control
echo "drift: temperatures"
set wr_singlescale
set wr_vecnames
* the trimmed code's select, from the trim search's last plot, kept across
* the loop as a variable
set drift_trim_select = "$&trim_select"
setplot const
let drift_k = 0
let drift_vbg = 0
let drift_vout = 0
let drift_pp = 0
let drift_tran = 0
let pair_margin_now = 0
setplot new
set drift_plot = $curplot
let temperature = vector(13)
let vout = vector(13)
let vbg = vector(13)
let vbg_pp = vector(13)
let transient = vector(13)
let pair_margin = vector(13)
foreach drift_temp -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  * the nodesets at this temperature; reset drops the options and the alters
  alterparam optemp=$drift_temp
  reset
  option method=gear reltol=1e-4 temp=$drift_temp
  optran 1 1 1 100n 80u 10u
  alter vtrim_sel dc = $drift_trim_select
  alter vcode_sel dc = $&code_select
  op
  let const.drift_vbg = v(vbg)
  let const.drift_vout = v(vout)
  let const.drift_pp = 0
  let const.drift_tran = 0
  if drift_vbg < 1.136
    let const.drift_tran = 1
  end
  if drift_vbg > 1.262
    let const.drift_tran = 1
  end
  if drift_tran = 1
    * With ngspice's gmin of 1e-12 S the transient at 110 C of mismatch sample
    * 4 on ff MOS with bcs passives cut its steps to 0.02 ns to 3 ns from
    * 13 us on and had not finished after 30 minutes; at 1e-15 S it ran
    * through (doc/failures.rst, entry 33).
    option gmin=1e-15
    tran 50n 80u 0 100n
    meas tran vbg_end avg v(vbg) from=70u to=80u
    meas tran vout_end avg v(vout) from=70u to=80u
    meas tran vbg_pp pp v(vbg) from=70u to=80u
    let const.drift_vbg = vbg_end
    let const.drift_vout = vout_end
    let const.drift_pp = vbg_pp
    option gmin=1e-12
  end
  * the buffer's input pair, least VDS above VDSAT of its two sides
  let const.pair_margin_now = abs(@n.xdut.xip.xbuffer.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xip.xbuffer.xmp2.nsg13_hv_pmos[vdss])
  let pair_margin_other = abs(@n.xdut.xip.xbuffer.xmp3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xip.xbuffer.xmp3.nsg13_hv_pmos[vdss])
  if pair_margin_other < pair_margin_now
    let const.pair_margin_now = pair_margin_other
  end
  let {$drift_plot}.temperature[drift_k] = $drift_temp
  let {$drift_plot}.vout[drift_k] = drift_vout
  let {$drift_plot}.vbg[drift_k] = drift_vbg
  let {$drift_plot}.vbg_pp[drift_k] = drift_pp
  let {$drift_plot}.transient[drift_k] = drift_tran
  let {$drift_plot}.pair_margin[drift_k] = pair_margin_now
  let const.drift_k = drift_k + 1
end
setplot $drift_plot
setscale temperature
wrdata drift.dat vout vbg vbg_pp transient pair_margin
.endc
.end
